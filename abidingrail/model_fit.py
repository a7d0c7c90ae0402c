"""Fits that turn block simulations into the behavioural model's parameters."""

import math

import numpy as np


class FitError(ValueError):
    """Block data that give no parameter."""


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise FitError(f"{name}: not a finite number")


# Small-signal elements

def capacitance(admittance, frequency):
    """C from the imaginary part of an admittance at one frequency."""
    _finite("capacitance", admittance, frequency)
    if frequency <= 0:
        raise FitError("capacitance: frequency must be positive")
    return float(np.imag(admittance)) / (2 * math.pi * frequency)


def miller(admittance_low, frequency_low, admittance_high, frequency_high):
    """C_M and R_M of a series RC branch from its admittance at two frequencies.

    C_M comes from the low frequency, where the capacitor dominates, and R_M
    from the high one, where the resistor is a fair part of the impedance.
    """
    _finite("miller", admittance_low, admittance_high)
    if not 0 < frequency_low < frequency_high:
        raise FitError("miller: need two rising positive frequencies")
    if admittance_low == 0 or admittance_high == 0:
        raise FitError("miller: zero admittance, the branch is open")
    impedance_low = 1 / complex(admittance_low)
    impedance_high = 1 / complex(admittance_high)
    if impedance_low.imag >= 0:
        raise FitError("miller: the branch is not capacitive at the low frequency")
    c_m = -1 / (2 * math.pi * frequency_low * impedance_low.imag)
    r_m = impedance_high.real
    if r_m <= 0:
        raise FitError(f"miller: series resistance {r_m:g} Ohm is not positive")
    return c_m, r_m


def tanh_limit(gm, step, current):
    """I of I tanh(gm v / I) that gives current at v = step, the amplifier's clipped output."""
    _finite("tanh_limit", gm, step, current)
    if not (gm > 0 and step > 0 and current > 0):
        raise FitError("tanh_limit: gm, step and current must be positive")
    if current >= gm * step:
        raise FitError(f"tanh_limit: {current:g} A at {step:g} V is more than gm alone gives")
    low, high = current, 1.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(gm * step / middle) < current:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Pass device

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def logistic(x):
    return 0.5 * (1 + np.tanh(np.asarray(x, dtype=float) / 2))


def ekv_current(vsg, vt, n, current_spec, ut):
    """Is ln^2(1 + exp((VSG - Vt) / (2 n Ut))), the model's gate term."""
    return current_spec * softplus((np.asarray(vsg) - vt) / (2 * n * ut)) ** 2


def _gm_over_id_x(target):
    """x where sigma(x) / ln(1 + e^x) equals target (0 < target < 1)."""
    low, high = -60.0, 200.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if logistic(middle) / softplus(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ekv_fit(vsg0, id0, gm0, vsg1, id1, ut):
    """Vt, n and Is that give Id0 and gm0 at VSG0 and Id1 at VSG1 (< VSG0).

    gm/Id = sigma(x0) / (n Ut L(x0)) fixes x0 for each n, and n is then
    found so that L(x1)^2 / L(x0)^2 equals Id1 / Id0 with
    x1 = x0 - (VSG0 - VSG1) / (2 n Ut).
    """
    _finite("ekv_fit", vsg0, id0, gm0, vsg1, id1, ut)
    if not (id0 > id1 > 0 and gm0 > 0 and ut > 0):
        raise FitError("ekv_fit: need Id0 > Id1 > 0, gm0 > 0 and Ut > 0")
    if not vsg1 < vsg0:
        raise FitError("ekv_fit: the second point must lie below the operating point in VSG")

    def state(n):
        target = n * ut * gm0 / id0
        if not 0 < target < 1:
            return None
        x0 = _gm_over_id_x(target)
        x1 = x0 - (vsg0 - vsg1) / (2 * n * ut)
        ratio = (softplus(x1) / softplus(x0)) ** 2
        return x0, float(ratio) - id1 / id0

    grid = np.linspace(0.6, 4.0, 341)
    values = [(n, state(n)) for n in grid]
    values = [(n, s) for n, s in values if s is not None]
    bracket = None
    for (n_a, s_a), (n_b, s_b) in zip(values, values[1:]):
        if s_a[1] == 0:
            bracket = (n_a, n_a)
            break
        if s_a[1] * s_b[1] < 0:
            bracket = (n_a, n_b)
            break
    if bracket is None:
        raise FitError("ekv_fit: no slope factor between 0.6 and 4 gives both points")
    low, high = bracket
    sign_low = state(low)[1]
    for _ in range(100):
        middle = 0.5 * (low + high)
        value = state(middle)[1]
        if value * sign_low > 0:
            low = middle
        else:
            high = middle
    n = 0.5 * (low + high)
    x0 = state(n)[0]
    current_spec = id0 / float(softplus(x0)) ** 2
    vt = vsg0 - 2 * n * ut * x0
    return vt, n, current_spec


def drain_factor(vsd, vsat, lam):
    vsd = np.asarray(vsd, dtype=float)
    return np.tanh(vsd / vsat) * (1 + lam * vsd)


def drain_fit(vsd, current, vsd0, id0, gds0):
    """Vsat and lambda of tanh(VSD / Vsat) (1 + lambda VSD).

    lambda is set for each Vsat so that gds at VSD0 is exact, and the Vsat
    that best follows the swept current (in log) is kept.
    """
    vsd = np.asarray(vsd, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("drain_fit", vsd, current, vsd0, id0, gds0)
    if vsd.size < 5 or vsd.shape != current.shape:
        raise FitError("drain_fit: need at least five swept points of equal length")
    if np.any(current <= 0) or id0 <= 0 or vsd0 <= 0:
        raise FitError("drain_fit: currents and VSD0 must be positive")
    relative = gds0 / id0
    best = None
    for vsat in np.geomspace(0.005, 0.5, 400):
        t = math.tanh(vsd0 / vsat)
        tanh_part = (1 - t * t) / (vsat * t)
        b = relative - tanh_part
        if b < 0 or b * vsd0 >= 1:
            continue
        lam = b / (1 - b * vsd0)
        shape = drain_factor(vsd, vsat, lam) / drain_factor(vsd0, vsat, lam)
        error = float(np.sum((np.log(shape * id0) - np.log(current)) ** 2))
        if best is None or error < best[0]:
            best = (error, vsat, lam)
    if best is None:
        raise FitError(f"drain_fit: no Vsat gives gds/Id = {relative:g} /V at VSD0 = {vsd0:g} V")
    return best[1], best[2]


def crossing(x, y, level):
    """First x where y falls through level, interpolated linearly in log y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("crossing", x, y)
    if np.any(y <= 0) or level <= 0:
        raise FitError("crossing: values must be positive")
    below = np.nonzero(y <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"crossing: the sweep never falls through {level:g}")
    k = below[0]
    fraction = (math.log(level) - math.log(y[k - 1])) / (math.log(y[k]) - math.log(y[k - 1]))
    return float(x[k - 1] + fraction * (x[k] - x[k - 1]))


def step_tau(time, value, start, end):
    """Time from start until value has gone 1 - 1/e of its way to its level at end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite("step_tau", time, value)
    if time.shape != value.shape or time.size < 3:
        raise FitError("step_tau: need a record of equal lengths")
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"step_tau: {start:g} to {end:g} s is outside the record")
    before = float(np.interp(start, time, value))
    after = float(np.interp(end, time, value))
    if after == before:
        raise FitError("step_tau: the value does not move")
    level = before + (after - before) * (1 - math.exp(-1))
    inside = (time >= start) & (time <= end)
    progress = (value[inside] - level) * math.copysign(1, after - before)
    reached = np.nonzero(progress >= 0)[0]
    if reached.size == 0:
        raise FitError("step_tau: the value never gets there")
    k = reached[0]
    t = time[inside]
    if k == 0:
        return float(t[0] - start)
    v = value[inside]
    return float(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]) - start)


# Feed-forward and servo

def well_response(frequency, gain, corner_hz, pole_hz):
    """WELL / VIN of the model: (1 + K s / wc) / (1 + s / wc) / (1 + s / wk)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    wc = 2 * math.pi * corner_hz
    wk = 2 * math.pi * pole_hz
    return (1 + gain * s / wc) / (1 + s / wc) / (1 + s / wk)


def well_fit(frequency, response, weight_hz=1e5, top_hz=1e6):
    """K, the servo's corner and K's pole from WELL / VIN.

    Levenberg-Marquardt on the complex log of the response up to top_hz, with
    the point nearest weight_hz weighted ten times. Above about 1 MHz the
    feed-forward amplifier's own loop peaks, which one pole cannot follow.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    _finite("well_fit", frequency, response)
    if frequency.shape != response.shape:
        raise FitError("well_fit: frequency and response differ in length")
    keep = frequency <= top_hz * (1 + 1e-9)
    frequency, response = frequency[keep], response[keep]
    if frequency.size < 10:
        raise FitError(f"well_fit: need at least ten points up to {top_hz:g} Hz")
    if np.any(response == 0):
        raise FitError("well_fit: zero response")
    magnitude = np.abs(response)
    if magnitude.max() < 1.5:
        raise FitError(f"well_fit: the well gains at most {magnitude.max():.2f}, no feed-forward")

    gain0 = float(magnitude.max())
    peak = int(np.argmax(magnitude))
    corner0 = crossing(frequency[:peak + 1], 1 / magnitude[:peak + 1], 2 / (1 + gain0))
    try:
        pole0 = crossing(frequency[peak:], magnitude[peak:], gain0 / math.sqrt(2))
    except FitError:
        pole0 = frequency[-1]
    weights = np.ones_like(frequency)
    weights[int(np.argmin(np.abs(np.log(frequency / weight_hz))))] = 10
    target = np.log(response)

    def residual(p):
        model = np.log(well_response(frequency, 1 + math.exp(p[0]), math.exp(p[1]), math.exp(p[2])))
        difference = model - target
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([weights * difference.real, weights * difference.imag])

    p = np.array([math.log(gain0 - 1), math.log(corner0), math.log(pole0)])
    damping = 1e-3
    cost = float(np.sum(residual(p) ** 2))
    for _ in range(200):
        r = residual(p)
        jacobian = np.empty((r.size, 3))
        for i in range(3):
            step = np.zeros(3)
            step[i] = 1e-6
            jacobian[:, i] = (residual(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = p + move
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            p, cost = trial, trial_cost
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(move)) < 1e-9:
                break
        else:
            damping *= 5
            if damping > 1e9:
                break
    return 1 + math.exp(p[0]), math.exp(p[1]), math.exp(p[2])


def k_curve(loads, gains):
    """k0, k1, k2 of K = k0 + k1 u + k2 u^2, u = ln(I / 1 mA), through three points."""
    loads = np.asarray(loads, dtype=float)
    gains = np.asarray(gains, dtype=float)
    _finite("k_curve", loads, gains)
    if loads.shape != (3,) or gains.shape != (3,):
        raise FitError("k_curve: need exactly three loads and three gains")
    if np.any(loads <= 0):
        raise FitError("k_curve: loads must be positive")
    u = np.log(loads / 1e-3)
    if np.min(np.abs(np.subtract.outer(u, u)) + np.eye(3)) < 1e-3:
        raise FitError("k_curve: two loads are the same")
    k2, k1, k0 = np.polyfit(u, gains, 2)
    return float(k0), float(k1), float(k2)


# Model card

def model_card(name, module, parameters):
    """An ngspice .model line for the OSDI module, one parameter a line."""
    if not parameters:
        raise FitError("model_card: no parameters")
    lines = [f".model {name} {module}"]
    for key in sorted(parameters):
        value = parameters[key]
        if not math.isfinite(value):
            raise FitError(f"model_card: {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
