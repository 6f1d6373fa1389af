"""Channel model parameters fitted to block testbench waveforms."""

import math

import numpy as np

from icefield.measure import MeasurementError, baseline, rising_edges

GOLDEN = (math.sqrt(5) - 1) / 2

# a first-order fit whose rms residual exceeds this share of the signal is refused
RESIDUAL_LIMIT = 0.01
CR_RESIDUAL_LIMIT = 0.04


def _trace(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10:
        raise MeasurementError("a fit needs a 1-D trace of 10 or more samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("a signal does not match its time scale")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("non-finite sample")
        arrays.append(signal)
    return (time, *arrays)


def _window(time, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"too few samples for {what} between {start} and {stop}")
    return inside


def _windowed(time, source, output, start, stop, what):
    """A source and its output inside a window, each taken from its rest at the start."""
    time, source, output = _trace(time, source, output)
    inside = _window(time, start, stop, what)
    time, source, output = time[inside], source[inside], output[inside]
    return time, source - source[0], output - output[0]


def lowpass(time, signal, tau):
    """First-order response, from rest, to a signal taken as linear between samples."""
    output = np.empty_like(signal)
    output[0] = signal[0]
    decay = np.exp(-np.diff(time) / tau)
    ramp = 1 - tau * (1 - decay) / np.diff(time)
    for index in range(1, signal.size):
        output[index] = (decay[index - 1] * output[index - 1]
                         + (1 - decay[index - 1]) * signal[index - 1]
                         + (signal[index] - signal[index - 1]) * ramp[index - 1])
    return output


def _gains(bases, target):
    matrix = np.column_stack(bases)
    gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ gains
    return gains, float(np.sqrt(np.mean(residual ** 2)))


def _golden(cost, low, high, steps=40, edges=True):
    """Minimum of a cost over log(tau) between low and high; with edges, a
    minimum at either end is refused."""
    a, b = math.log(low), math.log(high)
    c = b - GOLDEN * (b - a)
    d = a + GOLDEN * (b - a)
    cost_c, cost_d = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(steps):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - GOLDEN * (b - a)
            cost_c = cost(math.exp(c))
        else:
            a, c, cost_c = c, d, cost_d
            d = a + GOLDEN * (b - a)
            cost_d = cost(math.exp(d))
    best = math.exp((a + b) / 2)
    if not edges:
        return best
    edge = 0.02 * (math.log(high) - math.log(low))
    if math.log(best) - math.log(low) < edge or math.log(high) - math.log(best) < edge:
        raise MeasurementError(f"time constant {best:.3g} s at the edge of its range {low:g} to {high:g}")
    return best


def _check_residual(rms, target, what, limit=RESIDUAL_LIMIT):
    scale = float(np.sqrt(np.mean(target ** 2)))
    if scale == 0:
        raise MeasurementError(f"{what}: no response")
    if rms > limit * scale:
        raise MeasurementError(f"{what}: residual {rms / scale:.1%} of the response")


def fit_lowpass(time, source, output, start, stop, low=1e-9, high=1e-4, what="first-order stage"):
    """Gain and time constant of output = gain x lowpass(source), both taken from their rest at start."""
    time, source, output = _windowed(time, source, output, start, stop, what)

    def cost(tau):
        return _gains([lowpass(time, source, tau)], output)[1]

    tau = _golden(cost, low, high)
    gains, rms = _gains([lowpass(time, source, tau)], output)
    _check_residual(rms, output, what)
    return float(gains[0]), tau


def _simplex(cost, start, scale, steps=200):
    """Nelder-Mead minimum of cost over a short vector, from start."""
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(steps):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    return points[int(np.argmin(values))]


def _grid_pair(cost, low, high, points=24):
    """Minimum of cost(main, fast), fast <= main, on a log grid refined by a simplex."""
    grid = np.geomspace(low, high, points)
    _, main, fast = min((cost(main, fast), main, fast) for i, main in enumerate(grid) for fast in grid[:i + 1])

    def log_cost(point):
        main, fast = np.exp(point)
        return cost(max(main, fast), min(main, fast))

    best = np.exp(_simplex(log_cost, np.log([main, fast]), math.log(grid[1] / grid[0])))
    main, fast = float(max(best)), float(min(best))
    if main > high or fast < low:
        raise MeasurementError(f"time constants {main:.3g} and {fast:.3g} s outside their range {low:g} to {high:g}")
    return main, fast


def fit_two_poles(time, source, output, start, stop, low=2e-9, high=1e-4, what="two-pole stage"):
    """Gain and time constants of output = gain x lowpass(lowpass(source, fast), main), main >= fast."""
    time, source, output = _windowed(time, source, output, start, stop, what)

    def response(main, fast):
        return lowpass(time, lowpass(time, source, fast), main)

    main, fast = _grid_pair(lambda main, fast: _gains([response(main, fast)], output)[1], low, high)
    gains, rms = _gains([response(main, fast)], output)
    _check_residual(rms, output, what)
    return float(gains[0]), main, fast


def charge_ramp(time, arrival, duration, charge):
    """Charge delivered by a detector current of constant value over duration."""
    return charge * np.clip((np.asarray(time) - arrival) / duration, 0.0, 1.0)


def fit_reset(time, vcsa, arrival, start, stop):
    """Return time constant of the amplifier output, from the logarithm of its tail."""
    time, vcsa = _trace(time, vcsa)
    rest = baseline(time, vcsa, arrival - 1e-6, arrival)
    inside = _window(time, start, stop, "the reset's return")
    excursion = vcsa[inside] - rest
    if np.any(excursion <= 0):
        raise MeasurementError("the amplifier output crosses its rest level during the return")
    slope, _ = np.polyfit(time[inside], np.log(excursion), 1)
    if slope >= 0:
        raise MeasurementError("the amplifier output does not return")
    return -1.0 / slope


def fit_csa(time, vcsa, arrival, duration, charge, tau_reset, stop):
    """Charge gain and rise of the amplifier, with a slow share of the step.

    vcsa = (1 - slow_share) x lowpass(tau_rise) + slow_share x lowpass(tau_slow),
    both of the reset-returned charge over c_f.
    """
    time, vcsa = _trace(time, vcsa)
    rest = baseline(time, vcsa, arrival - 1e-6, arrival)
    inside = _window(time, arrival - 0.5e-6, stop, "the amplifier step")
    time, step = time[inside], vcsa[inside] - rest
    delivered = charge_ramp(time, arrival, duration, charge)
    returned = delivered - lowpass(time, delivered, tau_reset)

    def solve(tau_rise, tau_slow):
        return _gains([lowpass(time, returned, tau_rise), lowpass(time, returned, tau_slow)], step)

    tau_slow, tau_rise = _grid_pair(lambda slow, rise: solve(rise, slow)[1], 1e-9, 30e-6)
    gains, rms = solve(tau_rise, tau_slow)
    _check_residual(rms, step, "the amplifier step")
    total = float(gains.sum())
    if total <= 0 or gains[0] <= 0 or gains[1] < 0:
        raise MeasurementError("the amplifier step has the wrong sign")
    return {
        "c_f": 1.0 / total,
        "tau_rise": tau_rise,
        "slow_share": float(gains[1]) / total,
        "tau_slow": tau_slow,
        "tau_reset": tau_reset,
    }


def fit_pole_zero(time, vcsa, vcr, arrival, stop, tau_reset):
    """Share k_cr of the amplifier step seen on vcr, and the CR time constant.

    vcr = k_cr x (highpass(vcsa) + tau_cr/tau_reset x lowpass(vcsa)), the copies
    carrying the reset's current.
    """
    time, vcsa, vcr = _trace(time, vcsa, vcr)
    inside = _window(time, arrival - 0.5e-6, stop, "the CR node")
    time = time[inside]
    source = vcsa[inside] - vcsa[inside][0]
    output = vcr[inside] - vcr[inside][0]

    def basis(tau):
        low = lowpass(time, source, tau)
        return source - low + tau / tau_reset * low

    tau = _golden(lambda tau: _gains([basis(tau)], output)[1], 20e-9, 20e-6)
    # Rcr is a line of resistor units with their own capacitance, so vcr is
    # only close to first order, and a looser residual is accepted here.
    gains, rms = _gains([basis(tau)], output)
    _check_residual(rms, output, "the CR node", CR_RESIDUAL_LIMIT)
    if gains[0] <= 0:
        raise MeasurementError("the CR node moves against the amplifier output")
    return {"k_cr": float(gains[0]), "tau_cr": tau}


def step_size(time, signal, edge, settle, lead=0.5e-6):
    """Jump of a signal across an edge, from just before it to settle after it."""
    time, signal = _trace(time, signal)
    before = baseline(time, signal, edge - lead, edge - 5e-9)
    after = float(np.interp(edge + settle, time, signal))
    return after - before


def fit_injection(time, vcsa, arrival, charge, edge, level, settle=8e-6):
    """Injection capacitance from the step that a falling plate of height level gives,
    against the detector's known charge measured the same way."""
    detector = step_size(time, vcsa, arrival, settle)
    injected = step_size(time, vcsa, edge, settle)
    if detector <= 0 or injected <= 0:
        raise MeasurementError("a charge step has the wrong sign")
    if level <= 0:
        raise MeasurementError("the test-pulse level must be positive")
    return charge * injected / detector / level


def fit_limits(time, output, rest_until, high_window, low_window):
    """Output swing above and below the rest level under overload."""
    time, output = _trace(time, output)
    rest = baseline(time, output, rest_until - 1e-6, rest_until)
    high = float(np.max(output[_window(time, *high_window, "the upper overload")])) - rest
    low = rest - float(np.min(output[_window(time, *low_window, "the lower overload")]))
    if high <= 0 or low <= 0:
        raise MeasurementError("an overload does not move the output")
    return {"v_base": rest, "v_high": high, "v_low": low}


def _crossing(time, value, level, rising, start, stop):
    inside = _window(time, start, stop, "a discriminator crossing")
    sample = value[inside] if rising else -value[inside]
    edges = rising_edges(time[inside], sample, level if rising else -level)
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} {'rising' if rising else 'falling'} hit edges between {start} and {stop}, expected 1")
    return edges[0]


def fit_discriminator(time, vin, vth, hit, supply, ramp_up, ramp_down):
    """Offset and hysteresis from a slow triangle on the input."""
    time, vin, vth, hit = _trace(time, vin, vth, hit)
    half = supply / 2
    rise = _crossing(time, hit, half, True, *ramp_up)
    fall = _crossing(time, hit, half, False, *ramp_down)
    trip_up = float(np.interp(rise, time, vin - vth))
    trip_down = float(np.interp(fall, time, vin - vth))
    hysteresis = trip_up - trip_down
    if hysteresis <= 0:
        raise MeasurementError("the falling trip is not below the rising one")
    return {"offset": trip_up, "hysteresis": hysteresis}


def fit_hit_delay(time, hit, supply, step_at, step_until):
    """Latch time constant from the delay of hit after a step to full overdrive."""
    time, hit = _trace(time, hit)
    delay = _crossing(time, hit, supply / 2, True, step_at, step_until) - step_at
    if delay <= 0:
        raise MeasurementError("hit rises before the step")
    return delay / math.log(2)
