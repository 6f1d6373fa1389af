"""122 keV line through the channel model: Poisson arrivals, pulse heights and line width.

usage: python3 -m icefield.linewidth MODEL_CARD ENC_FILE [ENC_FILE ...] FOLDER

MODEL_CARD is the model_parameters.spice that the model testbench fitted at
the corner, and each ENC_FILE a noise run's log holding "enc_e = N" and
"ileak = I" lines.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from icefield import command, measure, spectrum

ELECTRON = 1.602177e-19
PAIR_ENERGY_EV = 4.42
LINE_KEV = 122.0
LINE_ELECTRONS = 27600
RATE = 12.5e3
EVENTS = 2000
SEED = 122
START = 20e-6
DRIFT = 100e-9
EDGE = 2e-9
TAIL = 40e-6


def detector_pwl(arrivals, charge):
    """Current of one 100 ns drift pulse per arrival, summed where pulses
    overlap, as PWL pairs."""
    current = charge * ELECTRON / (DRIFT - EDGE)
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    shape = np.array([0.0, EDGE, DRIFT - EDGE, DRIFT])
    corners = np.unique(np.concatenate([[0.0], (arrivals[:, None] + shape).ravel()]))
    total = np.zeros_like(corners)
    for arrival in arrivals:
        near = (corners >= arrival) & (corners <= arrival + DRIFT)
        total[near] += np.interp(corners[near] - arrival, shape, [0.0, current, current, 0.0])
    return list(zip(corners.tolist(), total.tolist()))


def deck(card, points, stop):
    lines = ["linewidth: channel model under a 122 keV line with Poisson arrivals", f".include {card}",
             ".param vdd=1.8", "vdd vdd 0 {vdd}", "vvth nvth 0 {vdd}", "rvth nvth vth 10k",
             "vvtp nvtp 0 0", "rvtp nvtp vtp 1k", "vinj ninj 0 0", "rinj ninj inj 1k",
             "* detector: 200 fF, 0.4 pA, drift pulses", "cdet anode 0 200f", "ileak anode 0 0.4p",
             "idet anode 0 pwl("]
    lines += [f"+ {time:.9e} {current:.6e}" for time, current in points]
    lines += ["+ )", "nch anode vtp inj vth shaper_out hit vdd 0 icefield", "cload shaper_out 0 1p",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(shaper_out)",
              f"tran 20n {stop:.6e} 0 50n", "wrdata linewidth.dat v(shaper_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_enc(path):
    with open(path) as handle:
        text = handle.read()
    enc = re.findall(r"^enc_e\s*=\s*(\S+)", text, re.MULTILINE)
    if len(enc) != 1:
        raise measure.MeasurementError(f"{path}: {len(enc)} enc_e lines, expected 1")
    return measure.spice_number(enc[0])


def read_enc_first(path):
    """The first ENC that a line-width result lists, the one at nominal leakage."""
    with open(path) as handle:
        enc = re.findall(r"^enc_e\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if not enc:
        raise measure.MeasurementError(f"{path}: no enc_e line")
    return measure.spice_number(enc[0])


def read_record(path):
    """Time and value of a two-column wrdata file, read in one pass for size."""
    with open(path) as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != ["time", "v(shaper_out)"]:
            raise measure.MeasurementError(f"{path}: unexpected header {' '.join(header)}")
        data = np.array(handle.read().split(), dtype=float)
    if data.size < 6 or data.size % 2:
        raise measure.MeasurementError(f"{path}: truncated record")
    return data[0::2], data[1::2]


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    card, enc_files, folder = os.path.abspath(argv[0]), argv[1:-1], argv[-1]
    library = os.path.abspath(command.MODEL_LIBRARY)
    for path in [card, library, *enc_files]:
        if not os.path.exists(path):
            print(f"linewidth: {path} is missing", file=sys.stderr)
            return 2
    os.makedirs(folder, exist_ok=True)

    arrivals = spectrum.poisson_arrivals(RATE, EVENTS, SEED, START)
    stop = float(arrivals[-1] + TAIL)
    command.write_spiceinit(folder, os.getcwd(), kit=False, lines=["set norefvalue", "set numdgt=12"])
    with open(os.path.join(folder, "linewidth.sp"), "w") as handle:
        handle.write(deck(card, detector_pwl(arrivals, LINE_ELECTRONS), stop))
    with open(os.path.join(folder, "linewidth.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "linewidth.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"linewidth: ngspice failed, see {folder}/linewidth.log", file=sys.stderr)
        return 1

    try:
        time, value = read_record(os.path.join(folder, "linewidth.dat"))
        base = measure.baseline(time, value, START - 15e-6, START)
        threshold = 0.25 * float(np.max(value) - base)
        peaks = spectrum.find_peaks(time, value, base, threshold)
        heights = np.array([height for _, height in peaks])
        widths = [(read_enc(path), path) for path in enc_files]
        results = [(enc, path, spectrum.line_width(heights, LINE_ELECTRONS, enc, PAIR_ENERGY_EV))
                   for enc, path in widths]
    except measure.MeasurementError as error:
        print(f"linewidth: {error}", file=sys.stderr)
        return 1

    centre = float(np.median(heights))
    outside = int(np.sum(np.abs(heights - centre) > 0.02 * centre))
    np.savetxt(os.path.join(folder, "heights.csv"), heights, header="pulse height above baseline (V)")
    print(f"events = {arrivals.size}")
    print(f"record_ms = {stop * 1e3:.3f}")
    print(f"peaks = {len(peaks)}")
    print(f"merged_events = {arrivals.size - len(peaks)}")
    print(f"heights_off_line_by_2pct = {outside}")
    print(f"gain_uv_per_e = {centre / LINE_ELECTRONS * 1e6:.4f}")
    print(f"pileup_fwhm_e = {results[0][2]['pileup_fwhm_e']:.3f}")
    for enc, path, width in results:
        print(f"# ENC {enc:.2f} e- from {path}")
        print(f"enc_e = {enc:.3f}")
        print(f"fwhm_e = {width['fwhm_e']:.2f}")
        print(f"fwhm_ev = {width['fwhm_ev']:.1f}")
    print("# an estimate: the model has no noise, so the ENC from .noise is added in quadrature")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
