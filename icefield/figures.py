"""Datasheet figures from the run folders that `make datasheet-runs` leaves."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from icefield import measure, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PULSE_LEAKAGE = "4e-13"
LEAKAGES = ("0.4p", "1p", "2p", "5p", "10p", "20p")
PULSE_ELECTRONS = 20000


class MissingRun(Exception):
    pass


def run_path(root, folder, bench, run, name):
    path = os.path.join(root, folder, "spec", bench, run, name)
    if not os.path.isfile(path):
        raise MissingRun(f"{path} is missing; run `make datasheet-runs` first")
    return path


def new_figure(rows=1):
    return plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


# shaper pulse at the three corners

def pulse_plot(root, output):
    figure, axis = new_figure()
    for corner in CORNERS:
        path = run_path(root, corner, "pulse", f"{corner}_ileak_{PULSE_LEAKAGE}", "pulse.dat")
        trace = measure.read_wrdata(path, ["time", post.NODE])
        shape = measure.pulse(trace["time"], trace[post.NODE], post.ARRIVAL, post.BASE_FROM)
        time = (trace["time"] - post.ARRIVAL) * 1e6
        axis.plot(time, (trace[post.NODE] - shape["baseline"]) * 1e3, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, peak {shape['peak'] * 1e3:.0f} mV at {shape['peaking_time'] * 1e6:.2f} us")
    axis.set_xlim(-0.5, 6)
    axis.set_xlabel("time from charge arrival (us)")
    axis.set_ylabel("shaper_out above baseline (mV)")
    axis.set_title(f"Shaper pulse, {PULSE_ELECTRONS:,} e-, 0.4 pA", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, output)


# linearity and its residuals

def linearity_plot(root, output):
    figure, (top, bottom) = new_figure(rows=2)
    charges = np.array(post.LINEARITY_CHARGES) / 1000
    for corner in CORNERS:
        folder = os.path.dirname(run_path(root, corner, "linearity", corner, "linearity_0.dat"))
        amplitudes = np.array(post.linearity_amplitudes(folder))
        residuals = measure.linearity_residuals(post.LINEARITY_CHARGES, amplitudes)
        top.plot(charges, amplitudes * 1e3, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
        bottom.plot(charges, residuals, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                    label=f"{corner}, INL {np.max(np.abs(residuals)):.3f} %")
    top.set_ylabel("peak (mV)")
    top.set_title("Linearity, 0.4 pA", fontsize=10)
    top.legend(fontsize=8)
    bottom.set_xlabel("charge (ke-)")
    bottom.set_ylabel("residual (% FS)")
    bottom.axhline(0, color="0.5", linewidth=0.6)
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


# ENC against leakage

def enc_at(root, corner, leakage):
    path = run_path(root, f"noise_{corner}", "noise", f"{corner}_ileak_{leakage}", "noise_parts.txt")
    values = measure.read_print_all(path)
    for name in ("onoise_total", "gain_v_per_e"):
        if name not in values:
            raise measure.MeasurementError(f"{path} holds no {name}")
    return measure.enc_electrons(values["onoise_total"], values["gain_v_per_e"])


def enc_plot(root, output):
    figure, axis = new_figure()
    leakages = [measure.spice_number(leakage) * 1e12 for leakage in LEAKAGES]
    for corner in CORNERS:
        enc = [enc_at(root, corner, leakage) for leakage in LEAKAGES]
        axis.plot(leakages, enc, "o-", color=COLOURS[corner], markersize=4, linewidth=1.2, label=corner)
    axis.set_xscale("log")
    axis.set_xticks(leakages)
    axis.set_xticklabels([f"{leakage:g}" for leakage in leakages])
    axis.set_xlabel("detector leakage (pA)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("Equivalent noise charge", fontsize=10)
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


FIGURES = {
    "pulse_corners.png": pulse_plot,
    "linearity_corners.png": linearity_plot,
    "enc_leakage.png": enc_plot,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m icefield.figures RUNS_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    root, output = argv
    os.makedirs(output, exist_ok=True)
    for name, plot in FIGURES.items():
        try:
            plot(root, os.path.join(output, name))
        except (MissingRun, measure.MeasurementError) as error:
            print(f"figures: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {os.path.join(output, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
