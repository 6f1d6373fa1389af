import importlib.util
import pathlib

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cluster_fixture_matches_its_generator():
    assert load("gen_cluster_pins").fixture() == (BENCHES / "cluster_fixture.spice").read_text()


def test_cluster_pins_cover_every_pixel_once():
    pins = load("gen_cluster_pins").pin_list()
    assert len(pins) == len(set(pins)) == 8 + 2 + 16 * 6 + 16
    assert "trim15_5" in pins and "enable15" in pins and "trim16_0" not in pins


def test_system_testbench_matches_its_generator():
    assert load("gen_system").deck() == (BENCHES / "system.sp").read_text()
