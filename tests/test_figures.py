import math
import pathlib
import shutil

import pytest

from icefield import figures
from icefield.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"



def noise_run(root, corner, leakage):
    folder = root / f"noise_{corner}" / "spec" / "noise" / f"{corner}_ileak_{leakage}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "noise_parts.txt", folder / "noise_parts.txt")
    return folder


def test_enc_at_known_answer(tmp_path):
    noise_run(tmp_path, "tt", "20p")
    # five devices of 3, 4, 1, 2 and 1 x 1e-4 V at 10 uV per electron
    assert figures.enc_at(tmp_path, "tt", "20p") == pytest.approx(math.sqrt(31) * 10, rel=1e-6)


def test_enc_at_fails_without_the_gain(tmp_path):
    folder = noise_run(tmp_path, "tt", "20p")
    lines = (folder / "noise_parts.txt").read_text().splitlines()
    (folder / "noise_parts.txt").write_text("\n".join(line for line in lines if "gain" not in line) + "\n")
    with pytest.raises(MeasurementError):
        figures.enc_at(tmp_path, "tt", "20p")


def test_missing_run_fails_and_names_it(tmp_path, capsys):
    assert figures.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "pulse.dat is missing" in capsys.readouterr().err
    noise_run(tmp_path, "tt", "20p")
    with pytest.raises(figures.MissingRun, match="noise_tt/spec/noise/tt_ileak_0.4p"):
        figures.enc_plot(tmp_path, tmp_path / "enc.png")
