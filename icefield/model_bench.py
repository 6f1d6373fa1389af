"""Model testbench: block runs at one corner, the model's fit, and the model against the transistors."""

import os
import re
import subprocess
import sys

from icefield import command, fit, measure

ELECTRON = 1.602177e-19
CHARGE = 10000
ARRIVAL = 20e-6
DRIFT = 100e-9
INJECT_EDGE = 420e-6
VTP_LEVEL = 0.3

BLOCK_DECKS = {
    "channel": "benches/model_channel.sp",
    "csa": "benches/model_csa.sp",
    "integrator1": "benches/model_integrator1.sp",
    "integrator2": "benches/model_integrator2.sp",
    "discriminator": "benches/model_discriminator.sp",
}
MODEL_DECK = "benches/model_run.sp"

# model parameters, their printed names and scales
PRINTED = [
    ("c_f", "c_f_ff", 1e15),
    ("tau_rise", "tau_rise_ns", 1e9),
    ("slow_share", "slow_share_pct", 100),
    ("tau_slow", "tau_slow_us", 1e6),
    ("tau_reset", "tau_reset_us", 1e6),
    ("c_inj", "c_inj_ff", 1e15),
    ("k_cr", "k_cr", 1),
    ("tau_cr", "tau_cr_us", 1e6),
    ("gain1", "gain1", 1),
    ("tau1", "tau1_us", 1e6),
    ("tau1_rise", "tau1_rise_ns", 1e9),
    ("gain2", "gain2", 1),
    ("tau2", "tau2_us", 1e6),
    ("tau2_rise", "tau2_rise_ns", 1e9),
    ("tau4", "tau4_us", 1e6),
    ("v_high", "v_high_v", 1),
    ("v_low", "v_low_v", 1),
    ("offset", "offset_mv", 1e3),
    ("hysteresis", "hysteresis_mv", 1e3),
    ("tau_hit", "tau_hit_ns", 1e9),
]


class BenchError(RuntimeError):
    pass


def assemble(deck_path, root, folder, header, netlist, params=None):
    """A runnable copy of a deck: the corner's header and cells first, includes
    made absolute, and the given .param values replaced."""
    with open(os.path.join(root, deck_path)) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    output = [title, f".include {header}", f".include {netlist}"]
    params = dict(params or {})
    for line in body:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            path = os.path.expandvars(include.group(1))
            if not os.path.isabs(path):
                local = os.path.join(folder, path)
                path = local if os.path.exists(local) else os.path.join(root, path)
            if not os.path.exists(path):
                raise BenchError(f"{deck_path}: include {path} not found")
            output.append(f".include {path}")
            continue
        param = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if param and param.group(1) in params:
            output.append(f".param {param.group(1)}={params.pop(param.group(1))}")
            continue
        output.append(line)
    if params:
        raise BenchError(f"{deck_path}: no .param line for {', '.join(params)}")
    return "\n".join(output) + "\n"


def simulate(name, deck_path, root, folder, header, netlist, params=None):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(assemble(deck_path, root, folder, header, netlist, params))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    return text


def printed_value(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} values of {name} in the log, expected 1")
    return measure.spice_number(values[0])


def trace(folder, name, columns):
    return measure.read_wrdata(os.path.join(folder, f"{name}.dat"), ["time", *columns])


def fit_blocks(folder, logic_supply):
    csa = trace(folder, "model_csa", ["v(xch.vcsa)", "v(xch.vcr)", "v(shaper_out)", "v(anode)"])
    time, vcsa = csa["time"], csa["v(xch.vcsa)"]
    tau_reset = fit.fit_reset(time, vcsa, ARRIVAL, ARRIVAL + 30e-6, INJECT_EDGE - 25e-6)
    parameters = fit.fit_csa(time, vcsa, ARRIVAL, DRIFT, CHARGE * ELECTRON, tau_reset, ARRIVAL + 20e-6)
    parameters.update(fit.fit_pole_zero(time, vcsa, csa["v(xch.vcr)"], ARRIVAL, ARRIVAL + 8e-6, tau_reset))
    parameters["c_inj"] = fit.fit_injection(time, vcsa, ARRIVAL, CHARGE * ELECTRON, INJECT_EDGE, VTP_LEVEL)
    parameters["v_anode"] = measure.baseline(time, csa["v(anode)"], ARRIVAL - 1e-6, ARRIVAL)

    first = trace(folder, "model_integrator1", ["v(vcr)", "v(int1_out)"])
    gain, parameters["tau1"], parameters["tau1_rise"] = fit.fit_two_poles(
        first["time"], first["v(vcr)"], first["v(int1_out)"], 4.5e-6, 15e-6, 5e-9, 5e-6, "the first integrator")
    parameters["gain1"] = -gain

    second = trace(folder, "model_integrator2", ["v(int1_out)", "v(xint2.drive)", "v(shaper_out)"])
    gain, parameters["tau2"], parameters["tau2_rise"] = fit.fit_two_poles(
        second["time"], second["v(int1_out)"], second["v(xint2.drive)"], 4.5e-6, 15e-6, 5e-9, 5e-6,
        "the second integrator")
    parameters["gain2"] = -gain
    gain, parameters["tau4"] = fit.fit_lowpass(second["time"], second["v(xint2.drive)"], second["v(shaper_out)"],
                                               4.5e-6, 15e-6, what="the output pole")
    if abs(gain - 1) > 0.02:
        raise BenchError(f"the output pole has a gain of {gain:.3f}, not 1")
    limits = fit.fit_limits(second["time"], second["v(shaper_out)"], 5e-6, (25e-6, 35e-6), (45e-6, 55e-6))
    parameters["v_high"], parameters["v_low"] = limits["v_high"], limits["v_low"]

    disc = trace(folder, "model_discriminator", ["v(in)", "v(vth)", "v(hit)"])
    parameters.update(fit.fit_discriminator(disc["time"], disc["v(in)"], disc["v(vth)"], disc["v(hit)"], logic_supply,
                                            (15e-6, 95e-6), (95e-6, 175e-6)))
    step = trace(folder, "model_discriminator_step", ["v(hit)"])
    parameters["tau_hit"] = fit.fit_hit_delay(step["time"], step["v(hit)"], logic_supply, 5e-6, 10e-6)

    # the whole channel's rest level, from the amplifier testbench
    parameters["v_base"] = measure.baseline(time, csa["v(shaper_out)"], ARRIVAL - 1e-6, ARRIVAL)
    return parameters


def peak_error_pct(model, transistors):
    """Model peak against the transistors', as a magnitude in percent."""
    if not transistors > 0:
        raise ValueError(f"transistor peak {transistors} is not positive")
    return abs(model - transistors) / transistors * 100


def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f"* fitted at this corner by icefield.model_bench\n.model icefield icefield_channel {values}\n"


def main():
    root = os.getcwd()
    try:
        signoff = command.environment("dir", "header", "netlist", "vddd")
        folder, header, netlist, logic_supply = signoff["dir"], signoff["header"], signoff["netlist"], signoff["vddd"]
        command.write_spiceinit(folder, root)
    except command.CommandError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        log = simulate("model_channel", BLOCK_DECKS["channel"], root, folder, header, netlist)
        code = int(printed_value(log, "ptrim_code"))
        for name in ("csa", "integrator1", "integrator2", "discriminator"):
            simulate(f"model_{name}", BLOCK_DECKS[name], root, folder, header, netlist, {"ptrim": code})
        parameters = fit_blocks(folder, logic_supply)
        with open(os.path.join(folder, "model_parameters.spice"), "w") as handle:
            handle.write(model_card(parameters))
        simulate("model_run", MODEL_DECK, root, folder, header, netlist)

        transistors = measure.pulse(*trace(folder, "model_channel", ["v(shaper_out)"]).values(), ARRIVAL, ARRIVAL - 1e-6)
        model = measure.pulse(*trace(folder, "model_run", ["v(shaper_out)"]).values(), ARRIVAL, ARRIVAL - 1e-6)
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"ptrim_code = {code}")
    for name, printed, scale in PRINTED:
        print(f"{printed} = {parameters[name] * scale:.5g}")
    print(f"transistor_peak_mv = {transistors['peak'] * 1e3:.4f}")
    print(f"model_peak_mv = {model['peak'] * 1e3:.4f}")
    print(f"transistor_peaking_us = {transistors['peaking_time'] * 1e6:.4f}")
    print(f"model_peaking_us = {model['peaking_time'] * 1e6:.4f}")
    print(f"peak_error_pct = {peak_error_pct(model['peak'], transistors['peak']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
