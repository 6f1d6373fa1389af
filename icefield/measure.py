"""Pulse, linearity, settling and count measurements."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names, traces=True):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With traces false the file holds one operating point and its first column is
    not a time scale. Lines starting with # are notes and are skipped.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < (3 if traces else 2):
        raise MeasurementError(f"{path}: too few samples")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {' '.join(lines[0])}")

    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    if traces and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, header.index(name.lower())] for name in names}


def _pairs(first, second, what):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size < 3:
        raise MeasurementError(f"{what} must be equal 1-D lists of 3 or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"non-finite value in {what}")
    return first, second


def _check_trace(time, value):
    time, value = _pairs(time, value, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def baseline(time, value, start, stop):
    time, value = _check_trace(time, value)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no baseline samples between {start} and {stop}")
    return float(np.mean(value[inside]))


def pulse(time, value, arrival, base_from, tail_until=None):
    """Peak above baseline, peaking time from arrival, and undershoot in % of peak.

    The baseline is the mean between base_from and arrival. The undershoot is the
    deepest excursion below the baseline after the peak, up to tail_until, given as
    a non-negative magnitude.
    """
    time, value = _check_trace(time, value)
    level = baseline(time, value, base_from, arrival)
    after = time >= arrival
    if tail_until is not None:
        after &= time <= tail_until
    indices = np.flatnonzero(after)
    if indices.size < 3:
        raise MeasurementError("no samples after the arrival")

    top = indices[np.argmax(value[indices])]
    amplitude = float(value[top] - level)
    if amplitude <= 0:
        raise MeasurementError("no pulse above the baseline")
    if top == indices[-1]:
        raise MeasurementError("the trace ends before the peak")

    peak_time = float(time[top])
    if indices[0] < top < indices[-1]:
        # parabola through the top three samples
        t0, t1, t2 = time[top - 1:top + 2]
        v0, v1, v2 = value[top - 1:top + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                peak_time = float(vertex)

    tail = indices[indices > top]
    deepest = float(np.min(value[tail]))
    undershoot = max(0.0, level - deepest) / amplitude * 100.0
    return {
        "baseline": level,
        "peak": amplitude,
        "peaking_time": peak_time - arrival,
        "undershoot_pct": undershoot,
    }


def linearity_residuals(charges, amplitudes):
    """Deviation of each amplitude from the least-squares line, in % of the fitted full scale."""
    charges, amplitudes = _pairs(charges, amplitudes, "charges and amplitudes")
    if np.ptp(charges) <= 0:
        raise MeasurementError("charges do not span a range")

    slope, offset = np.polyfit(charges, amplitudes, 1)
    full_scale = slope * np.ptp(charges)
    if full_scale <= 0:
        raise MeasurementError("amplitude does not grow with charge")
    return (amplitudes - (slope * charges + offset)) / full_scale * 100.0


def inl(charges, amplitudes):
    """Largest deviation from the least-squares line, in % of the fitted full scale."""
    return float(np.max(np.abs(linearity_residuals(charges, amplitudes))))


def settle_time(time, value, start, final, tolerance):
    """Time from start until the trace stays within tolerance of final."""
    time, value = _check_trace(time, value)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("the trace has not settled by its end")
    return float(time[last + 1] - start)


def rising_edges(time, value, threshold):
    """Times where the trace crosses threshold upwards, linearly interpolated."""
    time, value = _check_trace(time, value)
    above = value > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    edges = []
    for index in crossings:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)))
    return edges


def sample_at(time, value, instants):
    time, value = _check_trace(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sample instant outside the trace")
    return np.interp(instants, time, value)


def count_error(counted_above, expected_above, counted_below, expected_below):
    """Sum of the count misses of an above- and a below-threshold phase."""
    values = (counted_above, expected_above, counted_below, expected_below)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasurementError(f"counts must be non-negative integers, got {value!r}")
    return abs(counted_above - expected_above) + abs(counted_below - expected_below)


def count_misses(counted, expected):
    """Sum over channels of the difference between counted and expected hits."""
    if len(counted) != len(expected) or not counted:
        raise MeasurementError(f"{len(counted)} counts against {len(expected)} expected")
    for value in list(counted) + list(expected):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasurementError(f"counts must be non-negative integers, got {value!r}")
    return sum(abs(int(got) - int(want)) for got, want in zip(counted, expected))


def enc_electrons(output_rms, gain_per_electron):
    if not (math.isfinite(output_rms) and math.isfinite(gain_per_electron)):
        raise MeasurementError("non-finite noise or gain")
    if output_rms < 0 or gain_per_electron <= 0:
        raise MeasurementError("noise must be non-negative and gain positive")
    return output_rms / gain_per_electron


NOISE_GROUPS = [
    ("detector", r"^(rleak|xdet\.)"),
    ("reset_shortfall", r"^rreset$"),
    ("amplifier", r"^xch\.xcsa\."),
    ("shaper_resistors", r"^xch\.(xint1\.(xrcr|xr1)|xint2\.(xr3|xr4))[a-z0-9]*\."),
    ("ota", r"^xch\.xint[12]\."),
    ("bias", r"^xch\.xbias\."),
    ("discriminator", r"^xch\.xdisc\."),
    ("bench", r""),
]
CORE_GROUPS = ("input", "sink", "reset")


def core_device_group(model, width, length):
    """Group of a charge-amplifier device by its kind and size, which survive extraction."""
    if model.endswith("pfet_01v8") and length < 1:
        return "input"
    if model.endswith("pfet_01v8") and length >= 10:
        return "reset"
    if model.endswith("nfet_01v8") and length == 2:
        return "sink"
    if model.endswith("res_high_po_1p41") or (model.endswith("res_high_po") and width == 1.41):
        return "sink"
    return "amplifier"


def core_lines(netlist):
    """The lines of a netlist's csa_core subcircuit, each as lower-case words."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "csa_core"
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not lines:
        raise MeasurementError("no csa_core subcircuit in the netlist")
    return lines


def core_groups(netlist, prefix="xch.xcsa"):
    """Noise group of each device of the csa_core subcircuit in a netlist's text."""
    groups = {}
    for words in core_lines(netlist):
        if not words[0].startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        sizes = dict(word.split("=", 1) for word in words if word.startswith(("w=", "l=")))
        if len(models) != 1:
            raise MeasurementError(f"csa_core device without one kit model: {' '.join(words)}")
        try:
            width = float(sizes.get("w", "nan"))
            length = float(sizes.get("l", "nan"))
        except ValueError:
            raise MeasurementError(f"unparsed size: {' '.join(words)}") from None
        groups[f"{prefix}.{words[0]}"] = core_device_group(models[0], width, length)
    return groups


def read_print_all(path):
    """name = value lines, as ngspice's 'print all > file' writes them; # lines are notes."""
    values = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path}: no values")
    for line in lines:
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: unparsed line {line!r}") from None
        if not equals or not name.strip() or not math.isfinite(value):
            raise MeasurementError(f"{path}: unparsed line {line!r}")
        values[name.strip()] = value
    return values


def noise_shares(values, gain_per_electron, devices_by_path=None, groups=NOISE_GROUPS):
    """ENC of each group of devices, from the integrated noise of each device.

    ngspice names a device's total onoise_total.m.PATH.MODEL or
    onoise_total_r.PATH, and its parts (.id, .1overf, _thermal) by extending
    that name, so a name that extends another is a part and is left out.
    devices_by_path gives the group of an instance path, ahead of the patterns.
    """
    import re

    if "onoise_total" not in values:
        raise MeasurementError("no onoise_total")
    if not (math.isfinite(gain_per_electron) and gain_per_electron > 0):
        raise MeasurementError("gain must be positive")
    devices = {}
    for key, value in values.items():
        if key.startswith("onoise_total") and key != "onoise_total":
            devices[key[len("onoise_total") + 1:]] = value
    totals = [name for name in devices
              if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                         for other in devices)]
    if not totals:
        raise MeasurementError("no device shares in the noise summary")

    devices_by_path = devices_by_path or {}
    power = dict.fromkeys(list(CORE_GROUPS) + [group for group, _ in groups], 0.0)
    for name in totals:
        path = name[2:] if name[:2] in ("m.", "r.") else name
        instance = ".".join(path.split(".")[:3])
        if instance in devices_by_path:
            power[devices_by_path[instance]] += devices[name] ** 2
            continue
        for group, pattern in groups:
            if re.search(pattern, path):
                power[group] += devices[name] ** 2
                break
    total = math.sqrt(sum(power.values()))
    if abs(total - values["onoise_total"]) > 0.01 * values["onoise_total"]:
        raise MeasurementError(f"device shares add to {total:.4g} V, not onoise_total {values['onoise_total']:.4g} V")
    return {group: math.sqrt(share) / gain_per_electron for group, share in power.items()}


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_number(text):
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1] in SPICE_SCALE:
        try:
            return float(text[:-1]) * SPICE_SCALE[text[-1]]
        except ValueError:
            pass
    raise MeasurementError(f"unparsed number {text!r}")


def injection_edge_capacitance(netlist):
    """Capacitance that a netlist's csa_core adds between the anode and the
    bottom plate of its injection MIM, beside the MIM itself.

    The injection MIM is the one whose top plate is on the anode and whose
    bottom plate is not vcsa (that is Cf).
    """
    lines = core_lines(netlist)
    plates = [words[2] for words in lines
              if any(word.endswith("cap_mim_m3_1") for word in words) and words[1] == "anode"
              and words[2] != "vcsa"]
    if len(plates) != 1:
        raise MeasurementError(f"expected one injection MIM on the anode, found {len(plates)}")
    edge = 0.0
    for words in lines:
        if words[0].startswith("c") and len(words) >= 4 and {words[1], words[2]} == {"anode", plates[0]}:
            edge += spice_number(words[3])
    return edge
