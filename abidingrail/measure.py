"""Measurements on ac and transient records."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A figure that the record cannot give."""


@dataclass(frozen=True)
class Margin:
    """Phase margin (degrees) at the loop's crossover frequency (Hz)."""

    phase_deg: float
    crossover_hz: float


def psrr_db(frequency, vin, vout, at_hz):
    """20 log10 |vin / vout| at at_hz, interpolated in log frequency."""
    frequency = _scale(frequency, "frequency")
    vin = _trace(vin, frequency, "vin")
    vout = _trace(vout, frequency, "vout")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")

    low, high = _bracket(frequency, at_hz)
    pair = slice(low, high + 1)
    if np.any(np.abs(vout[pair]) == 0):
        raise MeasureError(f"|vout| is zero near {at_hz:g} Hz")
    if np.any(np.abs(vin[pair]) == 0):
        raise MeasureError(f"|vin| is zero near {at_hz:g} Hz")

    level = 20 * np.log10(np.abs(vin[pair]) / np.abs(vout[pair]))
    return float(_interpolate_log(frequency[pair], level, at_hz))


@dataclass(frozen=True)
class Gain:
    """Where the rejection is lowest, and the band around it where it is below 0 dB.

    from_hz and to_hz are None when the rejection stays at or above 0 dB, and either
    is None on its own when the band runs past that end of the record.
    """

    lowest_db: float
    lowest_hz: float
    from_hz: float | None
    to_hz: float | None


FLAT_DB = 1e-4


def amplified_band(frequency, vin, vout):
    """Lowest 20 log10 |vin / vout| and the band around it where it falls below 0 dB.

    The band's edges are interpolated in log frequency between the points on either side.
    Levels within FLAT_DB of 0 dB count as 0 dB, because a record written with seven digits
    resolves about 1e-5 dB and a flat response would otherwise make bands out of rounding.
    """
    frequency = _scale(frequency, "frequency")
    vin = _trace(vin, frequency, "vin")
    vout = _trace(vout, frequency, "vout")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    if np.any(np.abs(vout) == 0) or np.any(np.abs(vin) == 0):
        raise MeasureError("|vin| or |vout| is zero in the record")

    level = 20 * np.log10(np.abs(vin) / np.abs(vout))
    below = level < -FLAT_DB
    lowest = int(np.argmin(level))
    if not below[lowest]:
        return Gain(float(level[lowest]), float(frequency[lowest]), None, None)

    def edge(inside, outside):
        ratio = level[inside] / (level[inside] - level[outside])
        span = np.log10(frequency[outside]) - np.log10(frequency[inside])
        return float(10 ** (np.log10(frequency[inside]) + ratio * span))

    start = lowest
    while start > 0 and below[start - 1]:
        start -= 1
    stop = lowest
    while stop < level.size - 1 and below[stop + 1]:
        stop += 1
    from_hz = edge(start, start - 1) if start > 0 else None
    to_hz = edge(stop, stop + 1) if stop < level.size - 1 else None
    return Gain(float(level[lowest]), float(frequency[lowest]), from_hz, to_hz)


def loop_gain_tian(vx_1, iv_1, vx_2, iv_2):
    """Loop gain T(f) by Tian's method, from the two probe runs.

    The probe is a 0 V source Vi from node x (+) to the rest of the loop (-)
    and a current source Ii from ground into x. Run 1 has Vi ac 1 and Ii 0,
    run 2 has Vi 0 and Ii ac 1. In each run vx is v(x) and iv is ngspice's
    i(Vi), the current that enters Vi at x and leaves it on the loop side.
    T is positive at low frequency in a negative-feedback loop.
    """
    vx_1, iv_1, vx_2, iv_2 = (np.asarray(value, dtype=complex) for value in (vx_1, iv_1, vx_2, iv_2))
    if not vx_1.shape == iv_1.shape == vx_2.shape == iv_2.shape:
        raise MeasureError("Tian probe runs differ in length")
    combined = 2 * (iv_1 * vx_2 - vx_1 * iv_2) + vx_1 + iv_2
    if np.any(combined == 0) or np.any(combined == 1):
        raise MeasureError("Tian probe data give no loop gain (is the probe wired as documented?)")
    return -1 / (1 - 1 / combined)


def loop_gain_voltage(v_return, v_inject):
    """Loop gain from a plain voltage injection: T = -v_return / v_inject.

    v_inject is taken on the gate side of the injection source and v_return
    on the side that the loop drives.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_inject = np.asarray(v_inject, dtype=complex)
    if v_return.shape != v_inject.shape:
        raise MeasureError("injection traces differ in length")
    if np.any(v_inject == 0):
        raise MeasureError("injected-side voltage is zero")
    return -v_return / v_inject


def phase_margin_deg(frequency, loop_gain):
    """Phase margin and crossover of a loop, as a Margin.

    The crossover is the first point where |T| falls through 1, found in log
    |T| against log frequency. The phase is unwrapped from the lowest
    frequency, where T must have a positive real part, and the margin is
    180 degrees plus the phase of T at the crossover.
    """
    frequency = _scale(frequency, "frequency")
    loop_gain = _trace(loop_gain, frequency, "loop gain").astype(complex)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError(
            f"loop gain at {frequency[0]:g} Hz is {loop_gain[0]:.4g}, "
            "not positive: the loop is positive feedback (or the probe is reversed)"
        )

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasureError(
            f"|T| never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
            f"(|T| runs from {magnitude.min():.3g} to {magnitude.max():.3g})"
        )
    low = int(falling[0])
    pair = slice(low, low + 2)

    log_frequency = np.log10(frequency[pair])
    log_magnitude = np.log10(magnitude[pair])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossover = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_crossover = phase[low] + fraction * (phase[low + 1] - phase[low])
    return Margin(phase_deg=float(180 + phase_at_crossover), crossover_hz=float(crossover))


def settling_time(time, v, t_start, final, band):
    """Time from t_start until v stays within final +- band to the record's end."""
    time = _scale(time, "time")
    v = _trace(v, time, "v").astype(float)
    if band <= 0:
        raise MeasureError(f"settling band must be positive, got {band:g}")
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"t_start {t_start:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    time, v = window(time, v, t_start, time[-1])
    error = v - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(time) - 1:
        raise MeasureError(
            f"not settled within {band:g} of {final:g} by the record's end ({time[-1]:g} s)"
        )

    # crossing of the band edge it left from
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - t_start)


def step_excursion(time, v, t_start, t_end, before):
    """Largest |v - before| between t_start and t_end."""
    time = _scale(time, "time")
    v = _trace(v, time, "v").astype(float)
    if not time[0] <= t_start < t_end <= time[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_end:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)"
        )
    _, v = window(time, v, t_start, t_end)
    return float(np.max(np.abs(v - before)))


def mean_level(time, v, t_start, t_end):
    """Time average of v between t_start and t_end."""
    time = _scale(time, "time")
    v = _trace(v, time, "v").astype(float)
    _inside(time, t_start, t_end)
    time, v = window(time, v, t_start, t_end)
    return float(np.sum(np.diff(time) * (v[1:] + v[:-1]) / 2) / (t_end - t_start))


def extremes(time, v, t_start, t_end):
    """Lowest and highest v between t_start and t_end."""
    time = _scale(time, "time")
    v = _trace(v, time, "v").astype(float)
    _inside(time, t_start, t_end)
    _, v = window(time, v, t_start, t_end)
    return float(np.min(v)), float(np.max(v))


def recovery_time(time, v, t_start, t_end, band, tail=0.1):
    """Time from t_start until v stays within band of its settled value.

    The settled value is the mean of the window's last tail fraction. A trace
    still moving there would count as settled just before it, so the recovery
    must leave a settled stretch at least as long as itself.
    """
    time = _scale(time, "time")
    v = _trace(v, time, "v").astype(float)
    _inside(time, t_start, t_end)
    if not 0 < tail < 0.5:
        raise MeasureError(f"tail must be between 0 and 0.5 of the window, got {tail:g}")

    settled = mean_level(time, v, t_end - tail * (t_end - t_start), t_end)
    time, v = window(time, v, t_start, t_end)
    recovery = settling_time(time, v, t_start, settled, band)
    if recovery > (t_end - t_start) / 2:
        raise MeasureError(
            f"recovers {recovery * 1e6:.4g} us into a {(t_end - t_start) * 1e6:.4g} us window, "
            "too late to trust the settled value"
        )
    return recovery


def window(time, v, t_start, t_end):
    """Samples between t_start and t_end, with both ends interpolated in."""
    inside = (time > t_start) & (time < t_end)
    ends = np.interp([t_start, t_end], time, v)
    return (
        np.concatenate(([t_start], time[inside], [t_end])),
        np.concatenate(([ends[0]], v[inside], [ends[1]])),
    )


def _inside(time, t_start, t_end):
    if not time[0] <= t_start < t_end <= time[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_end:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)"
        )


def _scale(values, name):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        values = values.real
    values = values.astype(float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must be finite and increasing")
    return values


def _trace(values, scale, name):
    values = np.asarray(values)
    if values.shape != scale.shape:
        raise MeasureError(f"{name} has {values.size} points, its scale {scale.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _bracket(scale, at):
    """Indices of the two points around at (the same point twice at an end)."""
    high = int(np.searchsorted(scale, at))
    if scale[high] == at:
        return high, high
    return high - 1, high


def _interpolate_log(frequency, values, at_hz):
    if frequency.size == 1:
        return values[0]
    return np.interp(np.log10(at_hz), np.log10(frequency), values)
