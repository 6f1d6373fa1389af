"""Sequencer testbench around the channel model: stimulus, decks and checks."""

import json
import os
import re
import subprocess
import sys

import numpy as np

from icefield import command, measure

PERIOD = 100e-9
SETTLE = 10e-9          # tester drives its pins 10 ns after the falling clock edge
EDGE = 2e-9
SAMPLE = 30e-9          # tester reads sdo and ptrim 30 ns into a cycle, before the rising edge
CHAIN = 39
COUNT_BITS = 10
INJECT_CYCLES = 64
MIN_SPACING = 128
DETECTOR_FARADS = 200e-15
DETECTOR_DRIFT = 100e-9
ELECTRON = 1.602177e-19
SHORT_HIT = 100e-9

MODEL_CARD = "model/channel_tt.spice"
SEQUENCER = "build/sequencer.vvp"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PLAN = "seq_bench_plan.json"

SIGNALS = ["v(sdo)", "v(busy)", "v(inj)", "v(hit)", "v(ptrim0)", "v(ptrim1)"]


class BenchError(RuntimeError):
    pass


def field_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def chain_bits(count, test_en, n_pulses, spacing, ptrim):
    """The 39 chain bits from bit 0 (sdo side) up, as they leave on sdo and enter on sdi."""
    return (field_bits(count, COUNT_BITS) + [test_en] + field_bits(n_pulses, 10)
            + field_bits(spacing, 16) + field_bits(ptrim, 2))


def card_parameters(path):
    with open(path) as handle:
        text = handle.read()
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    try:
        return {name: float(values[name]) for name in ("v_base", "c_inj")}
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: no usable {error}") from error


class Pin:
    """A tester pin as PWL points with EDGE-long transitions."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def set(self, time, level):
        if level == self.level:
            return
        if time <= self.points[-1][0]:
            raise BenchError(f"pin moved back in time to {time}")
        self.points.append((time, self.level))
        self.points.append((time + EDGE, level))

    def ramp(self, time, level, duration):
        self.points.append((time, self.level))
        self.points.append((time + duration, level))

    def pwl(self, scale="{vddd}"):
        words = []
        for time, level in self.points:
            value = f"{level:.6g}" if scale is None else (scale if level else "0")
            words.append(f"{time * 1e9:.3f}n {value}")
        return "pwl(" + " ".join(words) + ")"


class Tester:
    """The production tester's schedule and the cases it expects to see."""

    def __init__(self, v_base, c_inj):
        self.v_base = v_base
        self.c_inj = c_inj
        self.cycle = 0
        self.rst_n, self.shift, self.sdi, self.start = Pin(), Pin(), Pin(), Pin()
        self.vth = Pin(v_base + 0.04)
        self.vtp = Pin(0.0)
        self.drive = Pin(0.0)
        self.loaded = chain_bits(0, 0, 0, 0, 0)
        self.ptrim = 0
        self.bursts = []
        self.cases = []

    def at(self):
        return self.cycle * PERIOD + SETTLE

    def wait(self, cycles):
        self.cycle += cycles

    def reset(self, cycles=3):
        self.rst_n.set(self.at(), 0)
        self.wait(cycles)
        self.rst_n.set(self.at(), 1)
        self.loaded = chain_bits(0, 0, 0, 0, 0)
        self.ptrim = 0
        self.wait(2)

    def levels(self, threshold=None, electrons=None, vtp=None):
        """Threshold over the baseline in volts, test charge in electrons or vtp in volts."""
        if threshold is not None:
            self.vth.ramp(self.at(), self.v_base + threshold, 200e-9)
        if electrons is not None:
            vtp = electrons * ELECTRON / self.c_inj
        if vtp is not None:
            self.vtp.ramp(self.at(), vtp, 200e-9)
        self.wait(20)

    def load(self, test_en, n_pulses, spacing, ptrim, count):
        """Shift a configuration in and check what comes out: the count, then the last configuration."""
        begin = self.cycle
        expected = [*field_bits(count, COUNT_BITS), *self.loaded[COUNT_BITS:]]
        incoming = chain_bits(0, test_en, n_pulses, spacing, ptrim)
        self.shift.set(self.at(), 1)
        for bit in incoming:
            self.sdi.set(self.at(), bit)
            self.wait(1)
        self.shift.set(self.at(), 0)
        self.sdi.set(self.at(), 0)
        self.bursts.append({"begin": begin, "expected": expected,
                            "ptrim_before": self.ptrim, "ptrim_after": ptrim})
        self.loaded = incoming
        self.ptrim = ptrim
        self.wait(3)
        return len(self.bursts) - 1

    def pulse_start(self):
        self.start.set(self.at(), 1)
        self.wait(2)
        self.start.set(self.at(), 0)

    def detector(self, cycle, electrons):
        """Charge from the detector, starting at the given cycle."""
        step = electrons * ELECTRON / DETECTOR_FARADS
        self.drive.ramp(cycle * PERIOD + SETTLE, self.drive.level - step, DETECTOR_DRIFT)

    def case(self, name, begin, burst, injections, busy, hits=None, short_hits=False, hit_held=False):
        self.cases.append({
            "name": name, "begin": begin, "end": self.cycle, "burst": burst,
            "injections": injections, "busy": busy, "hits": hits,
            "short_hits": short_hits, "hit_held": hit_held,
        })


def period_of(spacing):
    return max(spacing, MIN_SPACING)


def run_cycles(n_pulses, spacing):
    return n_pulses * period_of(spacing)


def hit_width_deck(vtp, threshold, v_base, root):
    """The model alone, one injection at vtp against a threshold over the baseline."""
    rise, fall = 1e-6, 1e-6 + INJECT_CYCLES * PERIOD
    return "\n".join([
        "short_hit_search: the channel model alone, one test injection",
        f".include {os.path.join(root, MODEL_CARD)}",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        f"vvth nvth 0 {v_base + threshold:.6f}",
        "rvth nvth vth 10k",
        f"vvtp nvtp 0 {vtp:.7f}",
        "rvtp nvtp vtp 1k",
        f"vinj ninj 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE:g} 0)",
        "rinj ninj inj 1k",
        "cdet anode 0 200f",
        "ileak anode 0 0.4p",
        "nch anode vtp inj vth shaper_out hit vdd 0 icefield",
        "cload shaper_out 0 1p",
        "chit hit 0 10f",
        ".control",
        "save v(hit)",
        f"tran 1n {fall + 6e-6:g} 0 1n",
        "write short_hit_search.raw v(hit)",
        ".endc",
        ".end",
    ]) + "\n"


def hit_width(folder, vtp, threshold, v_base, root, supply):
    with open(os.path.join(folder, "short_hit_search.sp"), "w") as handle:
        handle.write(hit_width_deck(vtp, threshold, v_base, root))
    with open(os.path.join(folder, "short_hit_search.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", "short_hit_search.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"the short-hit search's ngspice failed ({code})")
    traces = read_raw(os.path.join(folder, "short_hit_search.raw"), ["v(hit)"])
    hits = high_intervals(traces["time"], traces["v(hit)"], supply / 2, traces["time"][0], traces["time"][-1])
    return sum(fall - rise for rise, fall in hits)


def short_hit_vtp(folder, threshold, v_base, c_inj, root, supply, target=60e-9):
    """vtp whose hit lasts about target, by bisection on the model alone.

    Near the threshold the hit's width grows from nothing over a fraction of
    a millivolt of vtp, and that band moves whenever the card is refitted,
    so it is found again in every run."""
    low, high = 0.5 * threshold / 11e-6 * ELECTRON / c_inj, 2.0 * threshold / 11e-6 * ELECTRON / c_inj
    if hit_width(folder, low, threshold, v_base, root, supply) >= target:
        raise BenchError(f"a hit already at vtp {low:.4f} V, below the search")
    if hit_width(folder, high, threshold, v_base, root, supply) < target:
        raise BenchError(f"no hit of {target:g} s at vtp {high:.4f} V, above the search")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if hit_width(folder, middle, threshold, v_base, root, supply) < target:
            low = middle
        else:
            high = middle
    width = hit_width(folder, high, threshold, v_base, root, supply)
    if not 0 < width < SHORT_HIT:
        raise BenchError(f"the search ended on a hit of {width:g} s")
    return high, width


def main_schedule(v_base, c_inj, short_vtp):
    tester = Tester(v_base, c_inj)
    tester.wait(1)
    tester.reset()
    pending = []        # cases waiting for the burst that reads their count

    def run(name, n_pulses, spacing, count, ptrim=1, detector=(), **checks):
        burst = tester.load(1, n_pulses, spacing, ptrim, pending.pop()[1] if pending else 0)
        if tester.cases and tester.cases[-1]["burst"] is None:
            tester.cases[-1]["burst"] = burst
        begin = tester.cycle
        tester.pulse_start()
        for offset, electrons in detector:
            tester.detector(begin + offset, electrons)
        tester.wait(run_cycles(n_pulses, spacing) + 10)
        busy = [run_cycles(n_pulses, spacing)] if n_pulses else []
        tester.case(name, begin, None, n_pulses, busy, **checks)
        pending.append((name, count))

    def close():
        burst = tester.load(0, 0, 0, 1, pending.pop()[1])
        tester.cases[-1]["burst"] = burst

    # counts above and below the threshold, 10,000 electrons against 40 and 250 mV
    tester.levels(threshold=0.04, electrons=10000)
    run("above_threshold", 3, 128, 3, hits=3)
    tester.levels(threshold=0.25)
    run("below_threshold", 2, 128, 0, hits=0)
    tester.levels(threshold=0.04)

    run("n_pulses_0", 0, 128, 0, hits=0)
    run("n_pulses_1", 1, 128, 1, hits=1)
    run("spacing_clamped", 2, 40, 2, hits=2)

    # the chain read back with every field holding both levels
    run("chain_readback", 3, 0x0081, 3, ptrim=2, hits=3)
    run("ptrim_steady", 2, 128, 2, ptrim=1, hits=2)

    # a second start 200 cycles into a run of 3
    burst = tester.load(1, 3, 128, 1, pending.pop()[1])
    tester.cases[-1]["burst"] = burst
    begin = tester.cycle
    tester.pulse_start()
    tester.wait(198)
    tester.pulse_start()
    tester.wait(run_cycles(3, 128) - 200 + 10)
    tester.case("start_while_busy", begin, None, 3, [run_cycles(3, 128)], hits=3)
    pending.append(("start_while_busy", 3))

    # the same configuration run twice without a shift between
    burst = tester.load(1, 2, 128, 1, pending.pop()[1])
    tester.cases[-1]["burst"] = burst
    begin = tester.cycle
    tester.pulse_start()
    tester.wait(run_cycles(2, 128) + 10)
    tester.pulse_start()
    tester.wait(run_cycles(2, 128) + 10)
    tester.case("two_starts", begin, None, 4, [run_cycles(2, 128)] * 2, hits=4)
    pending.append(("two_starts", 2))

    # the detector's charge outside the window, and a second hit inside it
    run("detector_outside_window", 2, 128, 2, hits=6,
        detector=[(period * 128 + offset, 10000) for period in range(2) for offset in (30, 108)])
    run("detector_in_window", 2, 128, 2, hits=4,
        detector=[(period * 128 + 89, 10000) for period in range(2)])
    tester.levels(electrons=0)
    run("detector_alone", 3, 128, 2, hits=2,
        detector=[(period * 128 + 70, 10000) for period in (0, 2)])

    # full scale, and a hit that lasts less than a clock period
    tester.levels(electrons=36000)
    run("full_scale", 2, 128, 2, hits=2)
    tester.levels(vtp=short_vtp)
    run("short_hit", 3, 128, 3, hits=3, short_hits=True)

    # a baseline above the threshold holds hit high, and every pulse counts
    tester.levels(threshold=-0.2, electrons=10000)
    run("hit_held_high", 2, 128, 2, hit_held=True)
    tester.levels(threshold=0.04)

    # reset 350 cycles into a run of 4, in the third window, then a start that finds no configuration
    burst = tester.load(1, 4, 128, 1, pending.pop()[1])
    tester.cases[-1]["burst"] = burst
    begin = tester.cycle
    tester.pulse_start()
    tester.wait(348)
    tester.reset(2)
    tester.wait(20)
    tester.pulse_start()
    tester.wait(run_cycles(4, 128))
    tester.case("reset_mid_run", begin, None, 3, [350], hits=3)
    pending.append(("reset_mid_run", 0))
    close()
    tester.wait(5)
    return tester


def start_1023(v_base, c_inj):
    """A tester that has started a run of 1023 at the shortest spacing, and the run's first cycle."""
    tester = Tester(v_base, c_inj)
    tester.wait(1)
    tester.reset()
    tester.levels(threshold=0.04, electrons=10000)
    tester.load(1, 1023, 128, 1, 0)
    begin = tester.cycle
    tester.pulse_start()
    return tester, begin


def long_schedule(v_base, c_inj, periods=16):
    """The first periods of a run of 1023 at the shortest spacing, read back without stopping it."""
    tester, begin = start_1023(v_base, c_inj)

    # The count is read between windows, 115 cycles into a period, and the
    # same configuration goes back in, which leaves the run going.
    tester.wait(periods * MIN_SPACING - 13 - 2)
    burst = tester.load(1, 1023, 128, 1, periods)
    stop = begin + (periods + 2) * MIN_SPACING + 120
    tester.wait(stop - tester.cycle)
    tester.reset(2)
    tester.case(f"n_pulses_1023_first_{periods}", begin, burst, periods + 3,
                [(periods + 2) * MIN_SPACING + 120], hits=periods + 3)
    tester.wait(10)
    return tester


def full_schedule(v_base, c_inj):
    """A whole run of 1023 at the shortest spacing, and its count read back."""
    tester, begin = start_1023(v_base, c_inj)
    tester.wait(run_cycles(1023, 128) + 10)
    tester.case("n_pulses_1023", begin, None, 1023, [run_cycles(1023, 128)], hits=1023)
    tester.cases[-1]["burst"] = tester.load(0, 0, 0, 1, 1023)
    tester.wait(5)
    return tester


def deck(title, tester, root, header):
    stop = tester.cycle * PERIOD
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"{title}: sequencer in Icarus around the channel model",
        "* Written by icefield/seq_bench.py for each run.",
        f".include {header}",
        f".include {os.path.join(pdk, CELL_LIBRARY)}",
        f".include {os.path.join(root, MODEL_CARD)}",
        f".include {os.path.join(root, 'benches/fixture.spice')}",
        f".include {os.path.join(root, 'cells/injection_driver.spice')}",
        f".include {os.path.join(root, 'benches/sequencer_cosim.spice')}",
        f'.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["{os.path.join(root, SEQUENCER)}"]',
        ".param ileak=0.4p",
        "",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "",
        "* tester pins, 1 kOhm and 5 fF each",
        "vclk clk_s 0 pulse(0 {vddd} 49n 2n 2n 48n 100n)",
        f"vrst rst_s 0 {tester.rst_n.pwl()}",
        f"vshift shift_s 0 {tester.shift.pwl()}",
        f"vsdi sdi_s 0 {tester.sdi.pwl()}",
        f"vstart start_s 0 {tester.start.pwl()}",
    ]
    for pin, node in (("clk", "clk"), ("rst", "rst_n"), ("shift", "shift"), ("sdi", "sdi"), ("start", "start")):
        lines += [f"r{pin} {pin}_s {node} 1k", f"c{pin} {node} 0 5f"]
    lines += [
        "csdo sdo 0 5f",
        "cbusy busy 0 5f",
        "",
        "* tester references",
        f"vvth nvth 0 {tester.vth.pwl(scale=None)}",
        "rvth nvth vth 10k",
        f"vvtp nvtp 0 {tester.vtp.pwl(scale=None)}",
        "rvtp nvtp vtp 1k",
        "",
        "* detector",
        f"vdrive drive 0 {tester.drive.pwl(scale=None)}",
        "xdet anode drive detector",
        "",
        "xseq clk rst_n shift sdi start hit sdo busy inj inj_b ptrim0 ptrim1 vddd 0 sequencer_cosim",
        "nch anode vtp inj vth shaper_out hit vdd 0 icefield",
        "",
        "* switch gates, trim inputs and wires of the channel",
        "cw_inj inj 0 25f",
        "cw_injb inj_b 0 25f",
        "cw_trim0 ptrim0 0 10f",
        "cw_trim1 ptrim1 0 10f",
        "cw_hit hit 0 5f",
        "cload shaper_out 0 1p",
        "",
        ".control",
        f"save {' '.join(SIGNALS)}",
        f"tran 5n {stop * 1e9:.0f}n 0 5n",
        f"write {title}.raw {' '.join(SIGNALS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path, names):
    """Time and the named vectors of a binary ngspice raw file of one real transient."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path}: not a binary raw file")
    header = content[:marker].decode("ascii", "replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        vectors = [line.split()[1].lower() for line in header[first:first + variables]]
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasurementError(f"{path}: unreadable header") from error
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise measure.MeasurementError(f"{path}: complex data")
    body = content[marker + 8:]
    if len(body) != 8 * variables * points or points < 3:
        raise measure.MeasurementError(f"{path}: {len(body)} bytes for {points} points of {variables}")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(points, variables)
    missing = [name for name in ["time", *names] if name.lower() not in vectors]
    if missing:
        raise measure.MeasurementError(f"{path}: no vector {', '.join(missing)}")
    traces = {name: data[:, vectors.index(name.lower())] for name in ["time", *names]}
    if not np.all(np.isfinite(data)) or np.any(np.diff(traces["time"]) <= 0):
        raise measure.MeasurementError(f"{path}: non-finite sample or time not increasing")
    return traces


def high_intervals(time, value, level, start, stop):
    """(rise, fall) pairs of a trace within [start, stop]; an edge missing at either end is the span's end."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("no samples in the case's span")
    time, value = time[inside], value[inside]
    rises = measure.rising_edges(time, value, level)
    falls = measure.rising_edges(time, -value, -level)
    if value[0] > level:
        rises.insert(0, float(time[0]))
    if value[-1] > level:
        falls.append(float(time[-1]))
    if len(rises) != len(falls):
        raise measure.MeasurementError("unpaired edges")
    return list(zip(rises, falls))


def check_burst(traces, burst, level):
    """Misses of one shift burst: the bits read on sdo and ptrim steady until shift falls."""
    misses = []
    time = traces["time"]
    begin = burst["begin"]
    instants = [(begin + index) * PERIOD + SAMPLE for index in range(CHAIN)]
    read = [int(value > level) for value in measure.sample_at(time, traces["v(sdo)"], instants)]
    expected = burst["expected"]
    if len(expected) != CHAIN:
        raise measure.MeasurementError(f"expected {len(expected)} chain bits, not {CHAIN}")
    if read != expected:
        wrong = [index for index in range(CHAIN) if read[index] != expected[index]]
        misses.append(f"chain bits {wrong} differ (count {bits_value(read[:COUNT_BITS])}, "
                      f"expected {bits_value(expected[:COUNT_BITS])})")

    # The update register takes ptrim on the first rising edge after shift falls.
    update = (begin + CHAIN) * PERIOD + PERIOD / 2
    for bit in range(2):
        trace = traces[f"v(ptrim{bit})"]
        before = (burst["ptrim_before"] >> bit) & 1
        after = (burst["ptrim_after"] >> bit) & 1
        span = (time >= begin * PERIOD) & (time <= update - 5e-9)
        if np.count_nonzero(span) < 2:
            raise measure.MeasurementError("no samples in the shift burst")
        held = trace[span] > level if before else trace[span] < level
        if not np.all(held):
            misses.append(f"ptrim[{bit}] left {before} during the shift")
        final = measure.sample_at(time, trace, [update + PERIOD])[0] > level
        if int(final) != after:
            misses.append(f"ptrim[{bit}] is {int(final)} after the shift, expected {after}")
    return misses


def bits_value(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def check_case(traces, case, bursts, level):
    """Misses of one case against what the sequencer must do."""
    misses = []
    time = traces["time"]
    start, stop = case["begin"] * PERIOD, case["end"] * PERIOD
    if stop > time[-1] or start < time[0]:
        raise measure.MeasurementError(f"{case['name']}: span outside the simulation")

    injections = high_intervals(time, traces["v(inj)"], level, start, stop)
    if len(injections) != case["injections"]:
        misses.append(f"{len(injections)} injections, expected {case['injections']}")
    for rise, fall in injections:
        cycles = round((fall - rise) / PERIOD)
        if cycles != INJECT_CYCLES:
            misses.append(f"injection of {cycles} cycles at {rise * 1e6:.2f} us")
            break

    busy = [round((fall - rise) / PERIOD) for rise, fall in high_intervals(time, traces["v(busy)"], level, start, stop)]
    if busy != case["busy"]:
        misses.append(f"busy for {busy} cycles, expected {case['busy']}")

    hits = high_intervals(time, traces["v(hit)"], level, start, stop)
    if case["hits"] is not None and len(hits) != case["hits"]:
        misses.append(f"{len(hits)} hits, expected {case['hits']}")
    if case["short_hits"]:
        longest = max((fall - rise for rise, fall in hits), default=None)
        if longest is None or longest >= SHORT_HIT:
            misses.append(f"hit of {longest} s is not shorter than a clock period")
    if case["hit_held"] and not (len(hits) == 1 and hits[0] == (time[time >= start][0], time[time <= stop][-1])):
        misses.append("hit not held high through the case")

    if case["burst"] is None or not 0 <= case["burst"] < len(bursts):
        raise measure.MeasurementError(f"{case['name']}: no shift burst reads its count")
    misses += check_burst(traces, bursts[case["burst"]], level)
    return misses


def read_plan(path):
    try:
        with open(path) as handle:
            plan = json.load(handle)
        cases, bursts = plan["cases"], plan["bursts"]
        for case in cases:
            for key in ("name", "begin", "end", "burst", "injections", "busy", "hits", "short_hits", "hit_held"):
                case[key]
        for burst in bursts:
            for key in ("begin", "expected", "ptrim_before", "ptrim_after"):
                burst[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"{path}: unreadable plan ({error!r})") from error
    if not cases:
        raise measure.MeasurementError(f"{path}: no cases")
    return plan


def check_run(raw_path, plan_path, supply):
    """One line a case, and the number of cases that failed."""
    plan = read_plan(plan_path)
    traces = read_raw(raw_path, SIGNALS)
    level = supply / 2
    lines, failures = [], 0
    for case in plan["cases"]:
        misses = check_case(traces, case, plan["bursts"], level)
        if misses:
            failures += 1
            lines.append(f"FAIL {case['name']}: {'; '.join(misses)}")
        else:
            lines.append(f"pass {case['name']}")
    return lines, failures


def write_plan(path, tester):
    with open(path, "w") as handle:
        json.dump({"cases": tester.cases, "bursts": tester.bursts}, handle, indent=1)


def main():
    root = os.getcwd()
    try:
        signoff = command.environment("dir", "header", "vdd")
        folder, header, supply = signoff["dir"], signoff["header"], signoff["vdd"]
        if not os.path.exists(os.path.join(root, SEQUENCER)):
            raise command.CommandError(f"{SEQUENCER} not built (make rtl)")
        command.write_spiceinit(folder, root)
    except command.CommandError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 2

    try:
        card = card_parameters(os.path.join(root, MODEL_CARD))
        if "--full" in sys.argv[1:]:
            runs = {"seq_full": full_schedule(card["v_base"], card["c_inj"])}
        else:
            short_vtp, width = short_hit_vtp(folder, 0.04, card["v_base"], card["c_inj"], root, supply)
            print(f"# short hit: vtp {short_vtp * 1e3:.4f} mV gives a hit of {width * 1e9:.1f} ns on the model alone")
            runs = {"seq_main": main_schedule(card["v_base"], card["c_inj"], short_vtp),
                    "seq_long": long_schedule(card["v_base"], card["c_inj"])}
    except (BenchError, OSError, measure.MeasurementError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    # the two runs side by side, one thread each
    processes = {}
    for name, tester in runs.items():
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck(name, tester, root, header))
        write_plan(os.path.join(folder, f"{name}_{PLAN}"), tester)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT), log)

    status, failures = 0, 0
    for name, (process, log) in processes.items():
        code = process.wait()
        log.close()
        with open(os.path.join(folder, f"{name}.log")) as handle:
            errors = [line for line in handle if re.match(r"^\s*error", line, re.IGNORECASE)]
        if code != 0 or errors:
            print(f"seq_bench: {name}: ngspice failed ({code}): {''.join(errors[:3]).strip()}", file=sys.stderr)
            status = 1
            continue
        try:
            lines, missed = check_run(os.path.join(folder, f"{name}.raw"),
                                      os.path.join(folder, f"{name}_{PLAN}"), supply)
        except measure.MeasurementError as error:
            print(f"seq_bench: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
        failures += missed
    if status:
        return status
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
