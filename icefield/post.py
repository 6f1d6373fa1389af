"""Figures from the waveforms that a testbench wrote in its run folder."""

import argparse
import os
import sys

from icefield import cluster_flood, dac, measure

ARRIVAL = 20e-6
BASE_FROM = 19e-6
NODE = "v(shaper_out)"
LINEARITY_CHARGES = [4500 * step for step in range(9)]
TESTPULSE_ELECTRONS = 36000
ELECTRON = 1.602177e-19
RECOVERY_BAND = 0.01
SYSTEM_PULSES = 4
SYSTEM_COUNT_BITS = 10
THRESHOLD_LINES = ["v(vthl)", "v(vthh)"]
CLUSTER_PIXELS = 16
CLUSTER_INJECTIONS = 2
CLUSTER_ENABLED = (6, 15)
THRESHOLD_BAND = 0.5e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return folder


def shaper_pulse(path):
    trace = measure.read_wrdata(path, ["time", NODE])
    return measure.pulse(trace["time"], trace[NODE], ARRIVAL, BASE_FROM)


def pulse_figures(folder):
    result = shaper_pulse(os.path.join(folder, "pulse.dat"))
    return {
        "peak_mv": result["peak"] * 1e3,
        "peaking_us": result["peaking_time"] * 1e6,
        "undershoot_pct": result["undershoot_pct"],
    }


def linearity_amplitudes(folder):
    # The zero-charge run has no peak of its own, so it is read at the
    # full-scale pulse's peaking time.
    full = shaper_pulse(os.path.join(folder, f"linearity_{len(LINEARITY_CHARGES) - 1}.dat"))
    amplitudes = []
    for index, charge in enumerate(LINEARITY_CHARGES):
        path = os.path.join(folder, f"linearity_{index}.dat")
        if charge > 0:
            amplitudes.append(shaper_pulse(path)["peak"])
            continue
        trace = measure.read_wrdata(path, ["time", NODE])
        level = measure.baseline(trace["time"], trace[NODE], BASE_FROM, ARRIVAL)
        at_peak = measure.sample_at(trace["time"], trace[NODE], [ARRIVAL + full["peaking_time"]])[0]
        amplitudes.append(at_peak - level)
    return amplitudes


def linearity_figures(folder):
    amplitudes = linearity_amplitudes(folder)
    return {
        "inl_pct": measure.inl(LINEARITY_CHARGES, amplitudes),
        "gain_uv_per_e": amplitudes[-1] / LINEARITY_CHARGES[-1] * 1e6,
    }


def recovery_figures(folder):
    full = shaper_pulse(os.path.join(folder, "recovery_full.dat"))
    trace = measure.read_wrdata(os.path.join(folder, "recovery.dat"), ["time", NODE])
    level = measure.baseline(trace["time"], trace[NODE], BASE_FROM, ARRIVAL)
    overload = float(max(trace[NODE].max() - level, level - trace[NODE].min()))
    # a trace that never leaves the band would read as an instant recovery
    if overload <= full["peak"]:
        raise measure.MeasurementError(
            f"the overload pulse ({overload * 1e3:.1f} mV) is no larger than full scale ({full['peak'] * 1e3:.1f} mV)")
    band = RECOVERY_BAND * full["peak"]
    recovery = measure.settle_time(trace["time"], trace[NODE], ARRIVAL, level, band)
    return {
        "full_scale_mv": full["peak"] * 1e3,
        "overload_mv": overload * 1e3,
        "band_mv": band * 1e3,
        "recovery_us": recovery * 1e6,
    }


def run_netlist(folder):
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read the run's cells.spice: {error}") from error


def testpulse_figures(folder):
    # The injected charge is the drawn capacitor's value times the step: the kit
    # model's value at the corner, which the deck measured on a lone cell, plus
    # the edge capacitance that the run's netlist puts between its plates.
    levels = measure.read_print_all(os.path.join(folder, "testpulse_levels.txt"))
    for name in ("cinj_f", "vtp_v"):
        if name not in levels:
            raise measure.MeasurementError(f"testpulse_levels.txt holds no {name}")
    edge = measure.injection_edge_capacitance(run_netlist(folder))
    injected_electrons = (levels["cinj_f"] + edge) * levels["vtp_v"] / ELECTRON
    detector = shaper_pulse(os.path.join(folder, "detector.dat"))["peak"]
    injected = shaper_pulse(os.path.join(folder, "injected.dat"))["peak"]
    return {
        "cinj_edge_ff": edge * 1e15,
        "injected_electrons": injected_electrons,
        "detector_peak_mv": detector * 1e3,
        "injected_peak_mv": injected * 1e3,
        "gain_error_pct": abs((injected / injected_electrons) / (detector / TESTPULSE_ELECTRONS) - 1.0) * 100.0,
    }


def noise_figures(folder):
    values = measure.read_print_all(os.path.join(folder, "noise_parts.txt"))
    if "gain_v_per_e" not in values:
        raise measure.MeasurementError("noise_parts.txt holds no gain_v_per_e")
    # the drawn core's devices are renumbered by extraction, so they are told by kind and size
    shares = measure.noise_shares(values, values["gain_v_per_e"], measure.core_groups(run_netlist(folder)))
    return {f"enc_{group}_e": share for group, share in shares.items()}


def startup_figures(folder):
    bias_node = "v(xch.xbias.ngm)"
    names = [NODE, bias_node] + THRESHOLD_LINES
    final = measure.read_wrdata(os.path.join(folder, "startup_op.dat"), names, traces=False)
    trace = measure.read_wrdata(os.path.join(folder, "startup.dat"), ["time"] + names)
    bias_final = float(final[bias_node][0])
    baseline_final = float(final[NODE][0])
    if bias_final <= 0:
        raise measure.MeasurementError("the bias is off at the operating point")
    bias = measure.settle_time(trace["time"], trace[bias_node], 0.0, bias_final, 0.02 * bias_final)
    baseline = measure.settle_time(trace["time"], trace[NODE], 0.0, baseline_final, 5e-3)
    lines = [measure.settle_time(trace["time"], trace[line], 0.0, float(final[line][0]), THRESHOLD_BAND)
             for line in THRESHOLD_LINES]
    return {"bias_settle_us": bias * 1e6, "baseline_settle_us": baseline * 1e6,
            "threshold_settle_us": max(lines) * 1e6}


def shift_bursts(time, clock, shift, data, level):
    """Bits on sdo before each rising clock edge of each burst of shift, in order."""
    edges = measure.rising_edges(time, clock, level)
    if not edges:
        raise measure.MeasurementError("the clock never rises")
    # sdo changes just after an edge, so it is read a quarter period before the next
    instants = [edge - 25e-9 for edge in edges if edge - 25e-9 >= time[0]]
    shifting = measure.sample_at(time, shift, instants) > level
    bits = measure.sample_at(time, data, instants) > level

    bursts, current = [], []
    for active, bit in zip(shifting, bits):
        if active:
            current.append(int(bit))
        elif current:
            bursts.append(current)
            current = []
    if current:
        bursts.append(current)
    return bursts


def count_from_bits(bits):
    if len(bits) < SYSTEM_COUNT_BITS:
        raise measure.MeasurementError(f"a shift of {len(bits)} bits holds no count")
    return sum(bit << index for index, bit in enumerate(bits[:SYSTEM_COUNT_BITS]))


def system_figures(folder):
    names = ["time", "v(clk)", "v(shift)", "v(sdo)", "v(xch.inj)"]
    trace = measure.read_wrdata(os.path.join(folder, "system.dat"), names)
    level = 0.5 * float(trace["v(clk)"].max())
    bursts = shift_bursts(trace["time"], trace["v(clk)"], trace["v(shift)"], trace["v(sdo)"], level)
    if len(bursts) != 3:
        raise measure.MeasurementError(f"expected 3 shift bursts, found {len(bursts)}")
    counted_above = count_from_bits(bursts[1])
    counted_below = count_from_bits(bursts[2])
    injections = len(measure.rising_edges(trace["time"], -trace["v(xch.inj)"], -level))
    return {
        "counted_above": counted_above,
        "counted_below": counted_below,
        "injections": injections,
        "count_error": measure.count_error(counted_above, SYSTEM_PULSES, counted_below, 0),
    }


def trim_dac_figures(folder):
    table = measure.read_wrdata(os.path.join(folder, "trim_dac.dat"), ["code", "level"], traces=False)
    return dac.trim_figures(table["code"], table["level"])


def threshold_dac_figures(folder):
    names = ["code", "vthl", "vthh", "vbl_ref"]
    table = measure.read_wrdata(os.path.join(folder, "threshold_dac.dat"), names, traces=False)
    return dac.threshold_figures(table["code"], table["vthl"], table["vthh"], table["vbl_ref"])


def cluster_function_figures(folder):
    hits = [f"v(hit{pixel})" for pixel in range(CLUSTER_PIXELS)]
    outputs = [f"v(shaper_out{pixel})" for pixel in CLUSTER_ENABLED]
    trace = measure.read_wrdata(os.path.join(folder, "cluster_function.dat"), ["time", "v(inject)"] + hits + outputs)
    time = trace["time"]
    level = 0.5 * float(trace["v(inject)"].max())
    injections = len(measure.rising_edges(time, -trace["v(inject)"], -level))
    if injections != CLUSTER_INJECTIONS:
        raise measure.MeasurementError(f"the injection line fell {injections} times, not {CLUSTER_INJECTIONS}")

    counted = [len(measure.rising_edges(time, trace[name], level)) for name in hits]
    expected = [CLUSTER_INJECTIONS if pixel in CLUSTER_ENABLED else 0 for pixel in range(CLUSTER_PIXELS)]
    figures = {f"hits_{pixel}": count for pixel, count in enumerate(counted)}
    figures["count_error"] = measure.count_misses(counted, expected)
    figures["pulse_mv"] = 1e3 * min(float(trace[name].max() - trace[name][0]) for name in outputs)
    return figures


FIGURES = {
    "noise": noise_figures,
    "pulse": pulse_figures,
    "linearity": linearity_figures,
    "recovery": recovery_figures,
    "testpulse": testpulse_figures,
    "startup": startup_figures,
    "system": system_figures,
    "trim_dac": trim_dac_figures,
    "threshold_dac": threshold_dac_figures,
    "cluster_function": cluster_function_figures,
    "cluster_flood": cluster_flood.figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        figures = FIGURES[arguments.bench](arguments.folder or run_folder())
    except (measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
