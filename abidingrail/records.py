"""Long records on the behavioural model: python3 -m abidingrail.records RECORD [options]."""

import argparse
import json
import math
import os
import resource
import shlex
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from abidingrail import model_bench
from abidingrail.measure import MeasureError, window
from abidingrail.post import VOUT_NOMINAL, VOUT_TOLERANCE, PostError, load_step, si_value
from abidingrail.wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LOAD_STEP_DECK = ROOT / "benches" / "load_step.sp"
DUT = "xdut vin vout 0 vref range abidingrail"

RIPPLE_PEAK = 10e-3
RIPPLE_HZ = 100e3


class RecordError(Exception):
    """An option, input or result that a record cannot use."""


# Digital load

def digital_load(seed, cycles, clock, low, high, edge):
    """PWL points of a clocked load with a seeded random level each cycle.

    clock is a frequency in Hz, or a (lowest, highest) pair from which each cycle
    draws its own frequency. The level moves to the next cycle's value over edge,
    starting at the cycle's clock edge.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise RecordError(f"seed {seed!r} is not a whole number of zero or more")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise RecordError(f"cycles {cycles!r} is not a whole number of one or more")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise RecordError(f"load levels {low!r} to {high!r} A must be finite with 0 < low < high")
    try:
        span = tuple(float(f) for f in (clock if isinstance(clock, tuple) else (clock, clock)))
    except (TypeError, ValueError):
        span = ()
    if len(span) != 2 or not all(math.isfinite(f) and f > 0 for f in span) or span[0] > span[1]:
        raise RecordError(f"clock {clock!r} is not a frequency or a rising pair of frequencies")
    if not (math.isfinite(edge) and 0 < edge <= 0.25 / span[1]):
        raise RecordError(f"edge {edge!r} s must be positive and at most a quarter of the shortest cycle")

    rng = np.random.default_rng(seed)
    levels = rng.uniform(low, high, cycles)
    if span[0] == span[1]:
        periods = np.full(cycles, 1 / span[0])
    else:
        periods = 1 / rng.uniform(span[0], span[1], cycles)
    starts = np.concatenate(([0.0], np.cumsum(periods)))

    # each cycle holds its level, then ramps to the next over edge
    times = [0.0]
    values = [levels[0]]
    for k in range(1, cycles):
        times += [starts[k], starts[k] + edge]
        values += [levels[k - 1], levels[k]]
    times.append(starts[cycles])
    values.append(levels[-1])
    return np.array(times), np.array(values)


def parse_clock(text):
    """'25meg' for a fixed clock, '10meg:50meg' for one drawn each cycle."""
    try:
        parts = [si_value(part) for part in text.split(":")]
    except PostError as error:
        raise RecordError(f"clock '{text}': {error}") from None
    if len(parts) == 1:
        return parts[0]
    if len(parts) == 2:
        return tuple(parts)
    raise RecordError(f"clock '{text}' is not F or LOW:HIGH")


def pwl_source(name, nodes, times, values):
    lines = [f"{name} {nodes} pwl("]
    lines += [f"+ {t:.12g} {v:.9g}" for t, v in zip(times, values)]
    return "\n".join(lines) + " )"


# Spectrum and spurs

def hann_spectrum(time, v):
    """Frequency and Hann-windowed complex spectrum of a uniformly sampled record."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 16:
        raise MeasureError("a spectrum needs time and v of one length, at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise MeasureError("time or v holds NaN or infinite values")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("time is not uniformly sampled")

    # the last sample closes the period, so it is dropped
    samples = v[:-1] - np.mean(v[:-1])
    taper = np.hanning(samples.size + 1)[:-1]
    spectrum = np.fft.rfft(samples * taper) * 2 / np.sum(taper)
    return np.fft.rfftfreq(samples.size, step), spectrum


def tones(frequency, spectrum, bins):
    """Frequency and peak amplitude of the sines whose Hann main lobes peak at these bins."""
    magnitude = np.abs(spectrum)
    k = np.asarray(bins, dtype=int)
    if np.any(k < 1) or np.any(k >= magnitude.size - 1):
        raise MeasureError("a peak bin has no neighbours on both sides")
    left, centre, right = magnitude[k - 1], magnitude[k], magnitude[k + 1]

    # With a Hann window the two largest bins of a sine stand in the ratio
    # r = (1 + d)/(2 - d), where d is the sine's offset from bin k in bins.
    side = np.where(right >= left, 1.0, -1.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(centre > 0, np.maximum(left, right) / centre, 0.0)
    offset = np.where(ratio > 0.5, side * np.minimum((2 * ratio - 1) / (1 + ratio), 0.5), 0.0)
    resolution = frequency[1] - frequency[0]
    peak = centre * (1 - offset ** 2) / np.sinc(offset)
    return frequency[k] + offset * resolution, peak


def spurs(frequency, spectrum, count, lowest_hz=0.0):
    """The count largest peaks above lowest_hz as (frequency, peak amplitude), largest first."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(spectrum)
    if frequency.shape != magnitude.shape or frequency.size < 8:
        raise MeasureError("frequency and spectrum must have one length, at least 8 points")
    if count < 1:
        raise MeasureError(f"asked for {count} spurs")

    # bins 0 to 2 hold the window's response to what is left of the mean
    inner = magnitude[1:-1]
    peaks = np.nonzero((inner > magnitude[:-2]) & (inner >= magnitude[2:]))[0] + 1
    peaks = peaks[(peaks >= 3) & (frequency[peaks] >= lowest_hz)]
    if peaks.size == 0:
        raise MeasureError("the spectrum has no peak")
    found, peak = tones(frequency, spectrum, peaks)
    order = np.argsort(-peak, kind="stable")[:count]
    return [(float(found[k]), float(peak[k])) for k in order]


def tone_near(frequency, spectrum, at_hz):
    """The sine at at_hz, taken from the largest bin within one bin of it."""
    resolution = frequency[1] - frequency[0]
    k = int(round(at_hz / resolution))
    if not 3 <= k < frequency.size - 2:
        raise MeasureError(f"{at_hz:g} Hz is outside the spectrum")
    k += int(np.argmax(np.abs(spectrum[k - 1:k + 2]))) - 1
    found, peak = tones(frequency, spectrum, [k])
    return float(found[0]), float(peak[0])


def floor_dbv(frequency, spectrum, at_hz, span=0.5, guard_bins=5):
    """Median bin level within at_hz * (1 +- span), leaving out the bins around at_hz."""
    resolution = frequency[1] - frequency[0]
    near = np.abs(frequency - at_hz) <= span * at_hz
    near &= np.abs(frequency - at_hz) > guard_bins * resolution
    if np.count_nonzero(near) < 10:
        raise MeasureError(f"too few bins around {at_hz:g} Hz for a floor")
    return dbv(float(np.median(np.abs(spectrum[near]))))


def dbv(peak):
    """Level of a sine of this peak amplitude in dB against 1 V rms."""
    return 20 * math.log10(peak / math.sqrt(2)) if peak > 0 else -math.inf


# Range toggles

def toggle_excursions(time, vout, range_v, nominal=VOUT_NOMINAL):
    """Each RANGE edge with VOUT's largest distance above and below nominal until the next.

    An edge is RANGE crossing halfway between its lowest and highest values; 'up'
    goes to the active range (RANGE high) and 'down' to sleep.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    range_v = np.asarray(range_v, dtype=float)
    if time.ndim != 1 or time.size < 4 or vout.shape != time.shape or range_v.shape != time.shape:
        raise MeasureError("time, vout and range must have one length, at least 4 points")
    if not all(np.all(np.isfinite(x)) for x in (time, vout, range_v)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase and every value be finite")
    swing = range_v.max() - range_v.min()
    if swing < 0.1:
        raise MeasureError(f"RANGE moves by {swing:.3g} V, so it never toggles")

    high = range_v > range_v.min() + swing / 2
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if changes.size == 0:
        raise MeasureError("RANGE never crosses its midpoint")
    threshold = range_v.min() + swing / 2
    edges = []
    for k in changes:
        fraction = (threshold - range_v[k]) / (range_v[k + 1] - range_v[k])
        edges.append((time[k] + fraction * (time[k + 1] - time[k]), "up" if high[k + 1] else "down"))

    toggles = []
    for index, (start, direction) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if stop <= start:
            continue
        _, stretch = window(time, vout, start, stop)
        toggles.append({
            "time_s": float(start), "direction": direction,
            "above_v": float(max(np.max(stretch) - nominal, 0.0)),
            "below_v": float(max(nominal - np.min(stretch), 0.0)),
            "next_s": float(stop),
        })
        toggles[-1]["largest_v"] = max(toggles[-1]["above_v"], toggles[-1]["below_v"])
    return toggles


def periodic_residual(time, v, end, period):
    """Largest change of v over one period, in the last period before end."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (time[0] <= end - 2 * period and end <= time[-1]):
        raise MeasureError(f"no two periods of {period:g} s before {end:g} s in the record")
    grid = np.linspace(end - period, end, 201)
    return float(np.max(np.abs(np.interp(grid, time, v) - np.interp(grid - period, time, v))))


def percentiles(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return {f"p{p}": float(np.percentile(values, p)) for p in (0, 10, 50, 90, 100)}


# Model runs

def kit_osdi():
    """The kit's own OSDI models, from its .spiceinit."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RecordError(f"{spiceinit}: no such file, so the kit's models cannot be loaded")
    paths = []
    for line in spiceinit.read_text().splitlines():
        words = line.split()
        if words and words[0] == "osdi":
            path = words[1].strip("'\"").replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
            paths.append(Path(path))
    return paths


def prepare(folder, card, header, osdi):
    """A fresh run folder whose .spiceinit loads the kit and the model, and its runner."""
    for path, what in ((card, "model card"), (header, "kit header"), (osdi, "compiled model")):
        if not Path(path).is_file():
            raise RecordError(f"{path}: no {what}; make model writes it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()
    loads = kit_osdi() + [Path(osdi).resolve()]
    for path in loads:
        if not path.is_file():
            raise RecordError(f"{path}: no such OSDI file")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in loads))
    return model_bench.Runner(folder, Path(header).resolve(), Path(card).resolve())


def open_runner(options):
    return prepare(options.out / options.corner / options.record, options.card, options.header, options.osdi)


def surroundings(supply=None, range_source=None, load=None):
    """The model bench's surroundings, with some of its sources replaced."""
    text = model_bench.surroundings("{vdd}", True, 0, DUT)
    for name, line in (("vsup", supply), ("vrange", range_source), ("vload", load)):
        if line is None:
            continue
        found = [k for k, old in enumerate(text.splitlines()) if old.split()[:1] == [name]]
        if len(found) != 1:
            raise RecordError(f"the surroundings hold {len(found)} sources named {name}")
        lines = text.splitlines()
        lines[found[0]] = line
        text = "\n".join(lines) + "\n"
    return text + model_bench.nodeset("{vdd}") + "\n"


RIPPLE_SUPPLY = f"vsup vs 0 dc {{vdd}} sin({{vdd}} {RIPPLE_PEAK:g} {RIPPLE_HZ:g})"


# Times are written with 15 digits: at 9 a toggle's edge at 1.8155 ms gave two equal times.
def control(*commands):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                      *commands, ".endc"])


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def simulate(runner, name, body):
    start = cpu_seconds()
    runner.run(name, body, cells=True)
    return cpu_seconds() - start


def regulated_start(data):
    """The record must start from a regulated operating point."""
    start = float(data["vout"][0])
    if abs(start / VOUT_NOMINAL - 1) > VOUT_TOLERANCE:
        raise RecordError(f"VOUT starts at {start:.4f} V, so the operating point is not regulated")
    return start


# Records

def ripple_record(options):
    times, levels = digital_load(options.seed, options.cycles, parse_clock(options.clock),
                                 options.low, options.high, options.edge)
    duration = times[-1]
    if duration < 1e-3 * (1 - 1e-9):
        raise RecordError(f"{options.cycles} cycles last {duration * 1e3:.3g} ms, short of 1 kHz resolution")
    body = surroundings(supply=RIPPLE_SUPPLY, load=pwl_source("vload", "load_set 0", times, levels))
    body += control(f"tran {options.step:g} {duration:.12g}", "linearize vout", "wrdata ripple.dat vout")
    runner = open_runner(options)
    ngspice_cpu = simulate(runner, "ripple", body)

    data = runner.data("ripple.dat")
    regulated_start(data)
    frequency, spectrum = hann_spectrum(data["time"], data["vout"])
    found = spurs(frequency, spectrum, options.spurs)
    ripple_hz, ripple_peak = tone_near(frequency, spectrum, RIPPLE_HZ)
    clock = parse_clock(options.clock)
    figures = {
        "resolution_hz": float(frequency[1]),
        "floor_near_100khz_dbv": floor_dbv(frequency, spectrum, RIPPLE_HZ),
        "spurs": [{"frequency_hz": f, "level_dbv": dbv(a)} for f, a in found],
        "ripple_100khz": {"frequency_hz": ripple_hz, "level_dbv": dbv(ripple_peak),
                          "peak_to_peak_mv": 2e3 * ripple_peak},
        "vout_min_v": float(np.min(data["vout"])), "vout_max_v": float(np.max(data["vout"])),
        "vout_mean_v": float(np.mean(data["vout"])),
        "load": {"seed": options.seed, "cycles": options.cycles, "clock": options.clock,
                 "low_a": options.low, "high_a": options.high, "edge_s": options.edge,
                 "duration_s": float(duration), "mean_a": float(np.mean(levels))},
        "supply_ripple": {"peak_v": RIPPLE_PEAK, "frequency_hz": RIPPLE_HZ},
    }
    if not isinstance(clock, tuple):
        clock_hz, clock_peak = tone_near(frequency, spectrum, clock)
        figures["clock_line"] = {"frequency_hz": clock_hz, "level_dbv": dbv(clock_peak)}

    plot_ripple(data, frequency, spectrum, found, options)
    return figures, ngspice_cpu


def toggle_times(count, spacing, first, edge):
    if count < 2 or count % 2:
        raise RecordError(f"{count} toggles: an even number of two or more returns RANGE high")
    if not (0 < edge < spacing / 10 and first > 0):
        raise RecordError(f"toggle spacing {spacing:g} s, first {first:g} s and edge {edge:g} s do not fit")
    times, values = [0.0], ["{vdd}"]
    for k in range(count):
        start = first + k * spacing
        low_after = k % 2 == 0
        times += [start, start + edge]
        values += (["{vdd}", "0"] if low_after else ["0", "{vdd}"])
    return times, values


def toggles_record(options):
    times, values = toggle_times(options.toggles, options.spacing, options.first, options.edge)
    duration = options.first + options.toggles * options.spacing
    source = "vrange vrg 0 pwl(\n" + "\n".join(f"+ {t:.12g} {v}" for t, v in zip(times, values)) + " )"
    load = f"vload load_set 0 dc {options.load:g}"
    body = surroundings(supply=RIPPLE_SUPPLY, range_source=source, load=load)
    body += control(f"tran {options.step:g} {duration:.12g}", "wrdata toggles.dat vout v(range)")
    runner = open_runner(options)
    ngspice_cpu = simulate(runner, "toggles", body)

    data = runner.data("toggles.dat")
    regulated_start(data)
    toggles = toggle_excursions(data["time"], data["vout"], data["v(range)"])
    if len(toggles) != options.toggles:
        raise RecordError(f"found {len(toggles)} RANGE edges in the record, expected {options.toggles}")
    for toggle in toggles:
        toggle["residual_v"] = periodic_residual(data["time"], data["vout"], toggle["next_s"], 1 / RIPPLE_HZ)
        _, settled = window(data["time"], data["vout"], toggle["next_s"] - 1 / RIPPLE_HZ, toggle["next_s"])
        toggle["settled_v"] = float(np.max(np.abs(settled - VOUT_NOMINAL)))
    unsettled = [t for t in toggles if t["residual_v"] > options.settled]
    if unsettled:
        worst = max(unsettled, key=lambda t: t["residual_v"])
        raise RecordError(
            f"{len(unsettled)} toggles leave VOUT unsettled at the next one (worst "
            f"{worst['residual_v'] * 1e6:.1f} uV over a ripple period after {worst['time_s'] * 1e6:.2f} us)")

    figures = {"count": len(toggles), "load_a": options.load, "spacing_s": options.spacing,
               "edge_s": options.edge, "settled_band_v": options.settled,
               "residual_max_v": max(t["residual_v"] for t in toggles),
               "supply_ripple": {"peak_v": RIPPLE_PEAK, "frequency_hz": RIPPLE_HZ}}
    for direction, key in (("up", "up_to_active"), ("down", "down_to_sleep")):
        chosen = [t for t in toggles if t["direction"] == direction]
        figures[key] = {
            "count": len(chosen),
            "largest_mv": {k: 1e3 * v for k, v in percentiles([t["largest_v"] for t in chosen]).items()},
            "above_max_mv": 1e3 * max(t["above_v"] for t in chosen),
            "below_max_mv": 1e3 * max(t["below_v"] for t in chosen),
            "settled_max_mv": 1e3 * max(t["settled_v"] for t in chosen),
        }
    figures["toggles"] = [{"time_us": t["time_s"] * 1e6, "direction": t["direction"],
                           "above_mv": t["above_v"] * 1e3, "below_mv": t["below_v"] * 1e3}
                          for t in toggles]
    plot_toggles(data, toggles, options)
    return figures, ngspice_cpu


def load_step_deck():
    """The load source and transient of the transistor load step."""
    if not LOAD_STEP_DECK.is_file():
        raise RecordError(f"{LOAD_STEP_DECK}: no such file")
    load, tran = [], []
    for line in LOAD_STEP_DECK.read_text().splitlines():
        words = line.split()
        if words[:1] == ["vload"]:
            load.append(line.strip())
        elif words[:1] == ["tran"]:
            tran.append(line.strip())
    if len(load) != 1 or len(tran) != 1:
        raise RecordError(f"{LOAD_STEP_DECK}: expected one vload and one tran line")
    return load[0], tran[0]


def pwl_edges(source):
    """start:end of each ramp of a PWL source line, in the form post's --edges reads."""
    inside = source[source.lower().index("pwl(") + 4:source.rindex(")")].split()
    try:
        points = [si_value(word) for word in inside]
    except PostError as error:
        raise RecordError(f"'{source}': {error}") from None
    if len(points) < 4 or len(points) % 2:
        raise RecordError(f"'{source}' is not a list of time and value pairs")
    times, values = points[0::2], points[1::2]
    return ",".join(f"{times[k]:.9g}:{times[k + 1]:.9g}" for k in range(len(times) - 1)
                    if values[k + 1] != values[k])


def step_figures(step_file, edges):
    step_file = Path(step_file)
    if step_file.name != "step.dat":
        raise RecordError(f"{step_file}: the load step record must be a step.dat")
    if not step_file.is_file():
        raise RecordError(f"{step_file}: no such file; the load_step bench of signoff writes it")
    return dict(load_step(step_file.parent, SimpleNamespace(edges=edges)))


def step_record(options):
    load, tran = load_step_deck()
    edges = pwl_edges(load)
    transistor = step_figures(options.transistor, edges)
    body = surroundings(load=load) + control(tran, "wrdata step.dat vout")
    runner = open_runner(options)
    ngspice_cpu = simulate(runner, "step", body)
    regulated_start(runner.data("step.dat"))
    model = step_figures(runner.folder / "step.dat", edges)
    figures = {"edges": edges, "model": model, "transistor": transistor,
               "transistor_record": str(options.transistor),
               "dv_max_difference_mv": model["dv_max_mv"] - transistor["dv_max_mv"]}
    plot_step(runner, options)
    return figures, ngspice_cpu


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_ripple(data, frequency, spectrum, found, options):
    plt = pyplot()
    figure, (trace, axes) = plt.subplots(2, 1, figsize=(6, 5))
    shown = data["time"] < 20e-6
    trace.plot(data["time"][shown] * 1e6, data["vout"][shown] * 1e3, linewidth=0.6)
    trace.set_xlabel("time (us)")
    trace.set_ylabel("VOUT (mV)")
    level = 20 * np.log10(np.maximum(np.abs(spectrum[1:]), 1e-12) / math.sqrt(2))
    axes.semilogx(frequency[1:], level, linewidth=0.4)
    axes.plot([f for f, _ in found], [dbv(a) for _, a in found], "rv", markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT (dBV, Hann, 1 kHz bins)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -160))
    figure.suptitle(f"Model, digital load (clock {options.clock}, seed {options.seed}), {options.corner}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(options.out / f"ripple_{options.corner}.png", dpi=80)
    plt.close(figure)


def plot_toggles(data, toggles, options):
    plt = pyplot()
    figure, (trace, axes) = plt.subplots(2, 1, figsize=(6, 5))
    first = toggles[0]["time_s"]
    shown = (data["time"] > first - 5e-6) & (data["time"] < first + 2 * options.spacing)
    trace.plot(data["time"][shown] * 1e6, data["vout"][shown] * 1e3, linewidth=0.6)
    trace.set_xlabel("time (us)")
    trace.set_ylabel("VOUT (mV)")
    bins = np.linspace(0, max(t["largest_v"] for t in toggles) * 1e3 * 1.05, 30)
    for direction in ("up", "down"):
        axes.hist([t["largest_v"] * 1e3 for t in toggles if t["direction"] == direction], bins=bins,
                  alpha=0.6, label=f"to {'active' if direction == 'up' else 'sleep'}")
    axes.set_xlabel("largest |VOUT - 0.90 V| after a toggle (mV)")
    axes.set_ylabel("toggles")
    axes.legend()
    figure.suptitle(f"Model, {len(toggles)} RANGE toggles under {options.load * 1e3:g} mA, {options.corner}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(options.out / f"toggles_{options.corner}.png", dpi=80)
    plt.close(figure)


def plot_step(runner, options):
    plt = pyplot()
    model = runner.data("step.dat")
    transistor = read_wrdata(options.transistor)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(transistor["time"] * 1e6, transistor["vout"] * 1e3, label="transistors, core extracted")
    axes.plot(model["time"] * 1e6, model["vout"] * 1e3, "--", label="model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (mV)")
    axes.legend()
    axes.set_title(f"Load step 0.5 to 10 mA, 1 us edges, {options.corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.out / f"step_{options.corner}.png", dpi=80)
    plt.close(figure)


# Command line

RECORDS = {"ripple": ripple_record, "toggles": toggles_record, "step": step_record}


def parser():
    top = argparse.ArgumentParser(prog="python3 -m abidingrail.records", description=__doc__)
    records = top.add_subparsers(dest="record", required=True, metavar="RECORD")
    for name in RECORDS:
        record = records.add_parser(name)
        record.add_argument("--card", type=Path, required=True, help="model.spice of a model bench run")
        record.add_argument("--header", type=Path, required=True, help="the kit header of that run")
        record.add_argument("--osdi", type=Path, required=True, help="the compiled model")
        record.add_argument("--corner", required=True, help="label of the card's corner, e.g. tt")
        record.add_argument("--out", type=Path, required=True, help="folder of the JSON and PNG")
        record.add_argument("--target", default="", help="make target that asked for the record")
    ripple = records.choices["ripple"]
    ripple.add_argument("--seed", type=int, required=True)
    ripple.add_argument("--cycles", type=int, default=25000)
    ripple.add_argument("--clock", default="25meg", help="F, or LOW:HIGH for a clock drawn each cycle")
    ripple.add_argument("--low", type=si_value, default=1e-3)
    ripple.add_argument("--high", type=si_value, default=10e-3)
    ripple.add_argument("--edge", type=si_value, default=1e-9)
    ripple.add_argument("--step", type=si_value, default=1e-9)
    ripple.add_argument("--spurs", type=int, default=10)
    toggles = records.choices["toggles"]
    toggles.add_argument("--toggles", type=int, default=120)
    toggles.add_argument("--spacing", type=si_value, default=51.3e-6)
    toggles.add_argument("--first", type=si_value, default=20e-6)
    toggles.add_argument("--edge", type=si_value, default=10e-9)
    toggles.add_argument("--load", type=si_value, default=1e-3)
    toggles.add_argument("--step", type=si_value, default=10e-9)
    toggles.add_argument("--settled", type=si_value, default=20e-6,
                         help="largest change of VOUT over the last ripple period before a toggle")
    step = records.choices["step"]
    step.add_argument("--transistor", type=Path, required=True, help="step.dat of the transistor load step")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = parser().parse_args(argv)
    started = time.process_time()
    result = {
        "record": options.record, "corner": options.corner, "source": "behavioural model",
        "target": options.target,
        "command": shlex.join(["python3", "-m", "abidingrail.records", *argv]),
        "model_card": str(options.card), "header": str(options.header),
    }
    path = options.out / f"{options.record}_{options.corner}.json"
    try:
        options.out.mkdir(parents=True, exist_ok=True)
        figures, ngspice_cpu = RECORDS[options.record](options)
    except (RecordError, MeasureError, PostError, DataError, model_bench.BenchError, OSError) as error:
        print(f"records {options.record}: {error}", file=sys.stderr)
        result.update({"status": "failed", "error": str(error)})
        if options.out.is_dir():
            path.write_text(json.dumps(result, indent=1) + "\n")
        return 1

    result.update({
        "status": "done", "figures": figures,
        "cpu_s": {"ngspice": round(ngspice_cpu, 2), "python": round(time.process_time() - started, 2)},
    })
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{options.record} at {options.corner}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
