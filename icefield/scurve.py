"""S-curve from test-mode injection through the channel model, one point per run.

usage: python3 -m icefield.scurve MODEL_CARD ENC_FILE FOLDER

The model is noiseless, so a seeded trrandom current at the anode adds
noise, scaled in a calibration run so that the shaper output carries the
ENC of ENC_FILE (a noise run's log with one "enc_e = N" line).
"""

import math
import os
import subprocess
import sys

import numpy as np

from icefield import command, linewidth, measure

ELECTRON = 1.602177e-19
CLOCK = 100e-9
INJECT_CYCLES = 64
SPACING_CYCLES = 128
WINDOW_CYCLES = 40
PULSES = 100
THRESHOLD_ABOVE_BASE = 0.1
NOISE_STEP = 10e-9
CALIBRATION_SIGMA = 1e-9
CALIBRATION_TIME = 400e-6
START = 20e-6
POINTS = np.arange(-6, 13)
POINT_STEP_SIGMA = 0.6


def read_card(path):
    with open(path) as handle:
        words = " ".join(line for line in handle if line.startswith(".model")).split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return {name: float(values[name]) for name in ("c_inj", "v_base")}
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: no usable {error} in the model card") from error


def injection_pwl(pulses, edge=2e-9):
    """inj high for 64 cycles every 128, from START; electrons go in on each fall."""
    points = [(0.0, 0.0)]
    falls = []
    for index in range(pulses):
        rise = START + index * SPACING_CYCLES * CLOCK
        fall = rise + INJECT_CYCLES * CLOCK
        points += [(rise, 0.0), (rise + edge, 1.8), (fall, 1.8), (fall + edge, 0.0)]
        falls.append(fall)
    if not falls:
        points.append((START, 0.0))
    return points, falls


def deck(card, vtp, vth, pulses, noise_sigma, stop):
    points, _ = injection_pwl(pulses)
    lines = ["scurve: channel model, test injections with seeded noise", f".include {card}",
             ".param vdd=1.8", "vdd vdd 0 {vdd}", f"vvth nvth 0 {vth:.6f}", "rvth nvth vth 10k",
             f"vvtp nvtp 0 {vtp:.6f}", "rvtp nvtp vtp 1k", "cdet anode 0 200f", "ileak anode 0 0.4p",
             f"inoise anode 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {noise_sigma:.6e} 0)", "vinj ninj 0 pwl("]
    lines += [f"+ {time:.9e} {level:g}" for time, level in points]
    lines += ["+ )", "rinj ninj inj 1k", "nch anode vtp inj vth shaper_out hit vdd 0 icefield",
              "cload shaper_out 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(shaper_out) v(hit)", f"tran {NOISE_STEP:g} {stop:.6e} 0 {NOISE_STEP:g}",
              "wrdata scurve.dat v(shaper_out) v(hit)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, seed):
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    command.write_spiceinit(run, os.getcwd(), kit=False,
                            lines=["set norefvalue", "set numdgt=12", f"set rndseed={seed}"])
    with open(os.path.join(run, "scurve.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(run, "scurve.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "scurve.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice failed in {run}")
    trace = measure.read_wrdata(os.path.join(run, "scurve.dat"), ["time", "v(shaper_out)", "v(hit)"])
    return trace["time"], trace["v(shaper_out)"], trace["v(hit)"]


def counted(time, hit, falls, supply=1.8):
    """Windows, one a fall of inj, in which hit rises at least once."""
    edges = np.array(measure.rising_edges(time, hit, supply / 2))
    return sum(bool(np.any((edges >= fall) & (edges < fall + WINDOW_CYCLES * CLOCK))) for fall in falls)


def erf_fit(charges, fractions):
    """Threshold and width (sigma) of an S-curve, by least squares on a grid and refinement."""
    charges = np.asarray(charges, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if charges.size < 5 or charges.shape != fractions.shape:
        raise measure.MeasurementError("an S-curve needs 5 or more points")
    if not (fractions.min() < 0.2 and fractions.max() > 0.8):
        raise measure.MeasurementError("the points do not cross the threshold")

    def cost(centre, width):
        model = 0.5 * (1 + np.vectorize(math.erf)((charges - centre) / (math.sqrt(2) * width)))
        return float(np.sum((model - fractions) ** 2))

    span = charges.max() - charges.min()
    best = min((cost(c, w), c, w) for c in np.linspace(charges.min(), charges.max(), 81)
               for w in np.geomspace(span / 400, span, 60))
    _, centre, width = best
    for step in [span / 80, span / 800, span / 8000]:
        for _ in range(50):
            moves = [(cost(centre + dc, width * dw), centre + dc, width * dw)
                     for dc in (-step, 0, step) for dw in (0.98, 1, 1.02)]
            value, centre, width = min(moves)
    return centre, width


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    card, enc_file, folder = os.path.abspath(argv[0]), argv[1], argv[2]
    for path in [card, enc_file, command.MODEL_LIBRARY]:
        if not os.path.exists(path):
            print(f"scurve: {path} is missing", file=sys.stderr)
            return 2
    try:
        parameters = read_card(card)
        enc = linewidth.read_enc(enc_file)
        vth = parameters["v_base"] + THRESHOLD_ABOVE_BASE

        # gain, from one noiseless injection well above the threshold
        calibration_vtp = 0.3
        _, falls = injection_pwl(1)
        time, shaper, _ = simulate(folder, "gain", deck(card, calibration_vtp, vth, 1, 0.0, falls[0] + 10e-6), 1)
        pulse = measure.pulse(time, shaper, falls[0], falls[0] - 2e-6)
        gain = pulse["peak"] / (parameters["c_inj"] * calibration_vtp / ELECTRON)

        # noise scale, from a run with noise alone
        time, shaper, _ = simulate(folder, "noise", deck(card, 0.0, vth + 1.0, 0, CALIBRATION_SIGMA,
                                                         CALIBRATION_TIME), 1)
        settled = time > START
        rms = float(np.std(shaper[settled]))
        sigma = CALIBRATION_SIGMA * enc * gain / rms

        threshold = THRESHOLD_ABOVE_BASE / gain
        rows = []
        points, falls = injection_pwl(PULSES)
        stop = falls[-1] + 2 * WINDOW_CYCLES * CLOCK
        for index, offset in enumerate(POINTS):
            charge = threshold + offset * POINT_STEP_SIGMA * enc
            vtp = charge * ELECTRON / parameters["c_inj"]
            time, _, hit = simulate(folder, f"point_{index:02d}", deck(card, vtp, vth, PULSES, sigma, stop), 100 + index)
            rows.append((charge, vtp, counted(time, hit, falls)))
        charges = [row[0] for row in rows]
        fractions = [row[2] / PULSES for row in rows]
        centre, width = erf_fit(charges, fractions)
    except measure.MeasurementError as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "scurve.csv"), "w") as handle:
        handle.write("# injected electrons, vtp (V), hits counted of %d\n" % PULSES)
        for charge, vtp, hits in rows:
            handle.write(f"{charge:.1f},{vtp:.6f},{hits}\n")
    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"enc_e = {enc:.2f}")
    print(f"noise_sigma_na = {sigma * 1e9:.4f}")
    print(f"threshold_set_e = {threshold:.1f}")
    print(f"scurve_threshold_e = {centre:.1f}")
    print(f"scurve_width_e = {width:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
