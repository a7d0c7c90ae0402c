"""Bench figures from wrdata files: python3 -m abidingrail.post BENCH [options]."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from abidingrail.measure import (
    MeasureError,
    amplified_band,
    extremes,
    loop_gain_tian,
    mean_level,
    phase_margin_deg,
    psrr_db,
    recovery_time,
    settling_time,
    step_excursion,
    window,
)
from abidingrail.wrdata import DataError, read_wrdata


class PostError(Exception):
    """A bench folder or option that the post script cannot use."""


class FiguresMissed(MeasureError):
    """Some figures could not be measured. The rest are kept, to be printed beside the failure."""

    def __init__(self, figures, failures):
        super().__init__("; ".join(failures))
        self.figures = figures


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def read_ac(path, names):
    data = read_wrdata(path)
    if "frequency" not in data:
        raise DataError(f"{path}: scale is not frequency")
    for name in names:
        if name not in data:
            raise DataError(f"{path}: no vector '{name}'")
        if not np.iscomplexobj(data[name]):
            raise DataError(f"{path}: '{name}' is real, expected real and imaginary columns")
    return data


# Operating point
#
# Each ac bench writes the operating point of every ac run, from a one-point
# dc sweep just before it, as dc_<point>.dat with the vectors vout, vin, well
# and bgood. An ac figure taken at a wrong operating point can look plausible,
# so the bench fails when VOUT is off its nominal value by more than the
# specification's 4 % or when bias-good is low.

DC_FILE = re.compile(r"dc_(?P<name>[A-Za-z0-9_]+)\.dat")
DC_VECTORS = ("vout", "vin", "well", "bgood")
VOUT_NOMINAL = 0.90
VOUT_TOLERANCE = 0.04


def operating_points(folder):
    points = {}
    for path in sorted(folder.glob("dc_*.dat")):
        match = DC_FILE.fullmatch(path.name)
        if not match:
            raise PostError(f"{path.name}: expected dc_<point>.dat")
        data = read_wrdata(path)
        for name in DC_VECTORS:
            if name not in data:
                raise DataError(f"{path}: no vector '{name}'")
            if np.iscomplexobj(data[name]):
                raise DataError(f"{path}: '{name}' is complex, expected a dc value")
        if data["vout"].size != 1:
            raise DataError(f"{path}: {data['vout'].size} rows, expected one operating point")
        points[match["name"]] = {name: float(data[name][0]) for name in DC_VECTORS}
    if not points:
        raise PostError("no dc_<point>.dat file, so the operating point is unchecked")
    return points


def operating_point_figures(folder, expected=None):
    points = operating_points(folder)
    if expected is not None and set(points) != set(expected):
        missing = sorted(set(expected) - set(points))
        extra = sorted(set(points) - set(expected))
        raise PostError(f"operating points do not match the ac runs (missing {missing}, extra {extra})")

    figures = []
    for name, point in points.items():
        error = point["vout"] / VOUT_NOMINAL - 1
        if abs(error) > VOUT_TOLERANCE:
            raise MeasureError(
                f"dc_{name}: VOUT is {point['vout']:.4f} V, {100 * error:+.1f} % off {VOUT_NOMINAL} V, "
                "so the ac figures are taken at a wrong operating point"
            )
        if point["bgood"] < point["vin"] / 2:
            raise MeasureError(f"dc_{name}: bias-good is low ({point['bgood']:.3f} V with VIN at {point['vin']:.3f} V)")
        figures += [
            (f"vout_dc_{name}_v", point["vout"]),
            (f"well_shift_dc_{name}_v", point["vin"] - point["well"]),
        ]
    return figures


# PSRR

def psrr_figures(folder, points):
    data = read_ac(folder / "psrr.dat", ("vin", "vout"))
    figures = [
        (f"psrr_{label}_db", psrr_db(data["frequency"], data["vin"], data["vout"], hz))
        for label, hz in points
    ]
    return operating_point_figures(folder) + figures


def psrr(folder, options):
    figures = psrr_figures(folder, (("10hz", 10.0), ("100khz", 1e5), ("1mhz", 1e6)))
    data = read_ac(folder / "psrr.dat", ("vin", "vout"))
    band = amplified_band(data["frequency"], data["vin"], data["vout"])
    figures += [("psrr_lowest_db", band.lowest_db), ("psrr_lowest_hz", band.lowest_hz)]
    # an edge past the end of the sweep is left out rather than set to the sweep's end
    if band.from_hz is not None:
        figures.append(("psrr_below_0db_from_hz", band.from_hz))
    if band.to_hz is not None:
        figures.append(("psrr_below_0db_to_hz", band.to_hz))
    return figures


def psrr_sleep(folder, options):
    return psrr_figures(folder, (("10khz", 1e4),))


# Loop gain
#
# Every loop bench breaks its loop with the probe below and runs ac twice.
# Node x is the side of the break that the probe current enters, and we put
# it on the gate side (FB in loop_gain). Vi runs from x (+) to the node that
# drove the gate (here called drive), so v(x) = v(drive) + Vi. iv is
# ngspice's i(Vi): positive when current enters Vi at x and leaves it at
# drive. Ii pushes its current from ground into x. Copy it exactly, with
# only the file names changed:
#
#     Vi x drive dc 0 ac 1
#     Ii 0 x dc 0 ac 0
#     .control
#     set wr_singlescale
#     set wr_vecnames
#     option numdgt=7
#     ac dec 20 1 1g
#     let vx = v(x)
#     let iv = i(vi)
#     wrdata lg_active_10ma_v.dat vx iv
#     alter vi acmag=0
#     alter ii acmag=1
#     ac dec 20 1 1g
#     let vx = v(x)
#     let iv = i(vi)
#     wrdata lg_active_10ma_i.dat vx iv
#     .endc
#
# The _v file is the run with Vi at ac 1, the _i file the run with Ii at
# ac 1, and both sweep the same frequencies. The same T comes out if x is
# put on the driving side instead, as long as Vi's + node and Ii's current
# both stay on x.

LOOP_FILE = re.compile(r"lg_(?P<name>[A-Za-z0-9_]+)_(?P<run>[vi])\.dat")
RANGES = ("active", "sleep")


def loop_files(folder):
    runs = {}
    for path in sorted(folder.glob("lg_*.dat")):
        match = LOOP_FILE.fullmatch(path.name)
        if not match:
            raise PostError(f"{path.name}: expected lg_<name>_v.dat or lg_<name>_i.dat")
        runs.setdefault(match["name"], {})[match["run"]] = path
    for name, pair in runs.items():
        if "v" not in pair:
            raise PostError(f"lg_{name}_i.dat has no lg_{name}_v.dat partner")
        if "i" not in pair:
            raise PostError(f"lg_{name}_v.dat has no lg_{name}_i.dat partner")
    return runs


def tian_margin(path_v, path_i):
    voltage_run = read_ac(path_v, ("vx", "iv"))
    current_run = read_ac(path_i, ("vx", "iv"))
    frequency = voltage_run["frequency"]
    if frequency.shape != current_run["frequency"].shape or not np.allclose(
        frequency, current_run["frequency"], rtol=1e-6, atol=0
    ):
        raise DataError(f"{path_v.name} and {path_i.name} sweep different frequencies")
    if np.allclose(voltage_run["vx"], current_run["vx"]) and np.allclose(voltage_run["iv"], current_run["iv"]):
        raise DataError(f"{path_v.name} and {path_i.name} hold the same run (probe sources not altered)")

    loop_gain = loop_gain_tian(voltage_run["vx"], voltage_run["iv"], current_run["vx"], current_run["iv"])
    try:
        return phase_margin_deg(frequency, loop_gain)
    except MeasureError as error:
        raise MeasureError(f"{path_v.name}: {error}") from None


def loop_margins(folder):
    runs = loop_files(folder)
    return {name: tian_margin(pair["v"], pair["i"]) for name, pair in sorted(runs.items())}


def margin_figures(name, margin):
    return [(f"pm_{name}_deg", margin.phase_deg), (f"ugf_{name}_hz", margin.crossover_hz)]


def loop_gain(folder, options):
    margins = loop_margins(folder)
    expected_loops(margins, options)
    by_range = {loop_range: [] for loop_range in RANGES}
    for name in margins:
        loop_range = name.split("_", 1)[0]
        if loop_range not in by_range or "_" not in name:
            raise PostError(f"lg_{name}: expected lg_<active|sleep>_<point>")
        by_range[loop_range].append(name)
    for loop_range, names in by_range.items():
        if not names:
            raise PostError(f"no loop-gain point in the {loop_range} range")

    figures = operating_point_figures(folder, expected=margins)
    for loop_range, names in by_range.items():
        for name in names:
            figures += margin_figures(name, margins[name])
    for loop_range, names in by_range.items():
        figures.append((f"pm_{loop_range}_min_deg", min(margins[name].phase_deg for name in names)))
    return figures


def expected_loops(margins, options):
    """The loops that the bench must have written, from --expect."""
    expected = [name.strip() for name in (options.expect or "").split(",") if name.strip()]
    if not expected:
        raise PostError("--expect is required, as the loop names that the deck writes")
    missing = sorted(set(expected) - set(margins))
    extra = sorted(set(margins) - set(expected))
    if missing or extra:
        raise PostError(f"loop-gain files do not match --expect (missing {missing}, extra {extra})")


def named_loops(folder, options):
    margins = loop_margins(folder)
    if not margins:
        raise PostError("no lg_<name>_v.dat / lg_<name>_i.dat pair")
    expected_loops(margins, options)
    figures = []
    for name, margin in margins.items():
        figures += margin_figures(name, margin)
    figures.append(("pm_min_deg", min(margin.phase_deg for margin in margins.values())))
    return figures


# Load step

SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SI_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
LEAD_TIME = 1e-6
TIME_RESOLUTION = 1e-12


def si_value(text):
    match = SI_NUMBER.fullmatch(text.strip())
    if not match:
        raise PostError(f"'{text}' is not a number")
    scale = SI_SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def parse_edges(text):
    if not text:
        raise PostError("--edges is required, as start:end,start:end")
    edges = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise PostError(f"edge '{item}' is not start:end")
        start, end = (si_value(part) for part in parts)
        if not start < end:
            raise PostError(f"edge '{item}' ends before it starts")
        edges.append((start, end))

    edges.sort()
    for (start, end), (next_start, _) in zip(edges, edges[1:]):
        if next_start <= end:
            raise PostError(f"edges at {start:g} s and {next_start:g} s overlap")
    return edges


def load_step(folder, options):
    edges = parse_edges(options.edges)
    path = folder / "step.dat"
    data = read_wrdata(path)
    if "time" not in data or "vout" not in data:
        raise DataError(f"{path}: expected time and vout")
    time = data["time"]
    vout = data["vout"]
    if np.iscomplexobj(vout):
        raise DataError(f"{path}: vout is complex")

    figures = []
    excursions = []
    settling = []
    for index, (start, end) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if start - LEAD_TIME < time[0]:
            raise PostError(f"edge at {start:g} s leaves no {LEAD_TIME:g} s before it in the record")
        if end >= stop - TIME_RESOLUTION:
            raise PostError(f"edge {start:g} to {end:g} s leaves no time to settle before {stop:g} s")

        lead_time, lead = window(time, vout, start - LEAD_TIME, start)
        before = float(np.sum(np.diff(lead_time) * (lead[1:] + lead[:-1]) / 2) / LEAD_TIME)
        final = float(np.interp(stop, time, vout))
        excursion = step_excursion(time, vout, start, stop, before)
        settle_time, settle_v = window(time, vout, end, stop)
        settle = settling_time(settle_time, settle_v, end, final, 0.01 * abs(final))

        # The final value is read at the window's end, so a trace that is still moving
        # would count as settled just before it. We ask for a settled stretch at least
        # as long as the settling itself.
        if settle > (stop - end) / 2:
            raise MeasureError(
                f"edge at {start:g} s settles {settle * 1e6:.3g} us into a {(stop - end) * 1e6:.3g} us "
                "window, too late to trust the final value"
            )

        figures += [(f"dv_edge{index + 1}_mv", excursion * 1e3), (f"settle_edge{index + 1}_us", settle * 1e6)]
        excursions.append(excursion)
        settling.append(settle)

    figures += [("dv_max_mv", max(excursions) * 1e3), ("settle_max_us", max(settling) * 1e6)]
    return figures


# Supply step
#
# Each step is named from the record by the way VIN moved and by how far, in
# whole millivolts (up20, down50), so the same bench serves every corner
# whatever the order of its steps. The well is followed as its drop below the
# source, VIN - WELL, and its settled value is the mean of the hold's last
# tenth.

SETTLED_TAIL = 0.1
SMALLEST_STEP = 1e-3


def supply_step(folder, options):
    edges = parse_edges(options.edges)
    band = si_value(options.band)
    if band <= 0:
        raise PostError(f"--band must be positive, got {options.band}")
    expected = [name.strip() for name in (options.expect or "").split(",") if name.strip()]
    if not expected:
        raise PostError("--expect is required, as the steps that the deck makes, e.g. up20,down20")

    path = folder / "supply.dat"
    data = read_wrdata(path)
    for name in ("time", "vin", "vout", "well"):
        if name not in data:
            raise DataError(f"{path}: no vector '{name}'")
        if np.iscomplexobj(data[name]):
            raise DataError(f"{path}: '{name}' is complex")
    time, vin, vout = data["time"], data["vin"], data["vout"]
    drop = vin - data["well"]

    windows = []
    for index, (start, end) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if start - LEAD_TIME < time[0]:
            raise PostError(f"edge at {start:g} s leaves no {LEAD_TIME:g} s before it in the record")
        if end >= stop - TIME_RESOLUTION:
            raise PostError(f"edge {start:g} to {end:g} s leaves no time to recover before {stop:g} s")

        tail_start = stop - SETTLED_TAIL * (stop - end)
        change = mean_level(time, vin, tail_start, stop) - mean_level(time, vin, start - LEAD_TIME, start)
        if abs(change) < SMALLEST_STEP:
            raise MeasureError(f"VIN moves by {change * 1e3:.3g} mV across the edge at {start:g} s, not a step")
        windows.append((f"{'up' if change > 0 else 'down'}{round(abs(change) * 1e3)}", start, end, stop))

    labels = [label for label, *_ in windows]
    if sorted(labels) != sorted(expected):
        raise PostError(f"the record's steps are {', '.join(labels)}, expected {', '.join(expected)}")

    steps = []
    failures = []
    for label, start, end, stop in windows:
        drop_before = mean_level(time, drop, start - LEAD_TIME, start)
        vout_before = mean_level(time, vout, start - LEAD_TIME, start)
        lowest, highest = extremes(time, drop, start, stop)
        step = {
            "well_excursion": step_excursion(time, drop, start, stop, drop_before),
            "well_below_source_v": highest,
            "ff_headroom_v": lowest,
            "vout_excursion_mv": step_excursion(time, vout, start, stop, vout_before) * 1e3,
        }
        try:
            step["well_recovery_us"] = recovery_time(time, drop, end, stop, band, SETTLED_TAIL) * 1e6
        except MeasureError as error:
            failures.append(f"well_recovery_us_{label}: the well does not recover: {error}")
        steps.append((label, step))

    figures = [(f"{name}_{label}", value) for label, step in steps for name, value in step.items()]
    worst = (
        ("well_excursion_max", "well_excursion", max),
        ("well_below_source_max_v", "well_below_source_v", max),
        ("ff_headroom_min_v", "ff_headroom_v", min),
        ("vout_excursion_max_mv", "vout_excursion_mv", max),
        ("well_recovery_max_us", "well_recovery_us", max),
    )
    for name, figure, pick in worst:
        if all(figure in step for _, step in steps):
            figures.append((name, pick(step[figure] for _, step in steps)))
        else:
            failures.append(f"{name}: not every step recovered")
    if failures:
        raise FiguresMissed(figures, failures)
    return figures


# Command line

BENCHES = {
    "psrr": psrr,
    "psrr_sleep": psrr_sleep,
    "loop_gain": loop_gain,
    "ff_loop": named_loops,
    "level_loop": named_loops,
    "load_step": load_step,
    "supply_step": supply_step,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m abidingrail.post", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    for name in BENCHES:
        bench = benches.add_parser(name)
        if name in ("load_step", "supply_step"):
            bench.add_argument("--edges", required=True, help="start:end of each edge, e.g. 20u:21u,40u:41u")
        if name in ("loop_gain", "ff_loop", "level_loop"):
            bench.add_argument("--expect", help="the loops that the deck writes, e.g. active_10m,sleep_1m")
        if name == "supply_step":
            bench.add_argument("--band", required=True, help="recovery band of VIN - WELL, e.g. 5m")
            bench.add_argument("--expect", required=True, help="the steps that the deck makes, e.g. up20,down20")
    options = parser.parse_args(argv)

    missed = None
    try:
        try:
            figures = BENCHES[options.bench](signoff_dir(), options)
        except FiguresMissed as error:
            figures, missed = error.figures, error
        names = [name for name, _ in figures]
        if len(set(names)) != len(names):
            raise PostError(f"figure names repeat: {', '.join(sorted(set(n for n in names if names.count(n) > 1)))}")
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (PostError, DataError, MeasureError, OSError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1

    # The figures that were measured are printed even when others failed, and the run still fails.
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if missed is not None:
        print(f"post {options.bench}: {missed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
