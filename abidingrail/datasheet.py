"""Datasheet of AbidingRail from the sign-off, compare and recorded runs."""

import argparse
import csv
import json
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from abidingrail.measure import MeasureError, loop_gain_tian, phase_margin_deg  # noqa: E402
from abidingrail.wrdata import DataError, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
CORE = ("pass_device", "level_shift", "ff_amp")
LAYOUT_PICTURES = {"pass_device": "pass device", "ff_amp": "feed-forward amplifier", "level_shift": "level shift"}
PLOT_DPI = 80
PLOT_LIMIT_BYTES = 60_000

# The run folder of a row that is still open may be missing, as long as the
# pending list names it.
PENDING_PREFIX = "abidingrail:spec:"

# quiescent bench: measure name, range, load
QUIESCENT_POINTS = (
    ("iq_a1", "active", "0.5 mA"),
    ("iq_a2", "active", "1 mA"),
    ("iq_a3", "active", "10 mA"),
    ("iq_s1", "sleep", "10 uA"),
    ("iq_s2", "sleep", "0.1 mA"),
    ("iq_s3", "sleep", "1 mA"),
)
IBIAS_UA = 1.0

# The model bench prints these per corner as "name = value" lines, in dB.
MODEL_FIGURES = (
    ("10 Hz", "model_psrr_10hz_db", "transistor_psrr_10hz_db"),
    ("100 kHz", "model_psrr_100khz_db", "transistor_psrr_100khz_db"),
    ("1 MHz", "model_psrr_1mhz_db", "transistor_psrr_1mhz_db"),
    ("10 kHz, sleep", "model_psrr_sleep_10khz_db", "transistor_psrr_sleep_10khz_db"),
)
MODEL_ERROR = "psrr_100khz_error_db"


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


# Readers

def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    return path


def need_folder(path, what):
    path = Path(path)
    if not path.is_dir():
        raise DatasheetError(f"{path}: no such folder ({what})")
    return path


def read_values(path):
    """values.csv as {row: {corner: ([values], unit, netlist)}}. Only a 3-sigma figure comes
    twice at one corner, as the mean less and plus three sigma."""
    path = need_file(path, "the sign-off run's values")
    lines = path.read_text().splitlines()
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or [field.strip() for field in lines[0].split(",")] != header:
        raise DatasheetError(f"{path}:1: expected the header {','.join(header)}")

    rows = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{value}' is not a number") from None
        if not np.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: {row} at {where} is not finite")
        if not row or not where or not netlist:
            raise DatasheetError(f"{path}:{number}: empty row, corner or netlist")
        known = rows.setdefault(row, {}).get(where)
        if known is None:
            rows[row][where] = ([number_value], unit, netlist)
        elif "3sigma" in where and len(known[0]) == 1 and (unit, netlist) == known[1:]:
            known[0].append(number_value)
        else:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
    return rows


TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """table.md as a list of {column: text}, in the file's order."""
    path = need_file(path, "the sign-off run's table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}:1: expected the columns {', '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}:2: expected the rule under the header")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_COLUMNS)} cells")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_limits(path):
    path = need_file(path, "the locked limits")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    specs = limits.get("spec")
    corners = limits.get("corner")
    if not specs or not corners:
        raise DatasheetError(f"{path}: no [[spec]] or [[corner]] entries")
    for spec in specs:
        for key in ("name", "figure", "unit", "about"):
            if key not in spec:
                raise DatasheetError(f"{path}: spec {spec.get('name', '?')} has no {key}")
        if ("min" in spec) == ("max" in spec):
            raise DatasheetError(f"{path}: spec {spec['name']} needs exactly one of min and max")
    return specs, {corner["name"]: corner for corner in corners}


def read_pending(path):
    """signoff/pending as {key: reason}."""
    path = need_file(path, "the pending list")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_figures(folder):
    """The "name = value" lines of a run folder's run.log and post.log, or of a command
    bench's command.log."""
    folder = Path(folder)
    logs = ("run.log", "post.log")
    if not (folder / "run.log").is_file() and (folder / "command.log").is_file():
        logs = ("command.log",)
    need_file(folder / logs[0], "a bench run")
    found = {}
    for log in logs:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(match[1], []).append((match[2], path))
    return Figures(folder, found)


class Figures:
    def __init__(self, folder, found):
        self.folder = folder
        self.found = found

    def __getitem__(self, name):
        if name not in self.found:
            raise DatasheetError(f"{self.folder}: its logs print no '{name} = ...' line")
        texts = {text for text, _ in self.found[name]}
        if len(texts) > 1:
            raise DatasheetError(f"{self.folder}: '{name}' is printed with different values {sorted(texts)}")
        text, path = self.found[name][0]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: '{name} = {text}' is not a number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}: '{name}' is not finite")
        return value

    def names(self, pattern):
        return sorted(name for name in self.found if re.fullmatch(pattern, name))

    def has(self, name):
        return name in self.found


def extracted_blocks(folder):
    """Blocks that a run simulated from their layouts, from its cells.spice."""
    path = need_file(Path(folder) / "cells.spice", "the cells that a run simulated")
    return sorted(re.findall(r"^\* (\w+), extracted\b", path.read_text(), flags=re.MULTILINE))


def netlist_label(blocks):
    if not blocks:
        return "schematic"
    if sorted(blocks) == sorted(CORE):
        return "core extracted"
    return "extracted " + ", ".join(blocks)


def run_folder(root, bench, corner):
    return need_folder(Path(root) / "spec" / bench / corner, f"run of {bench} at {corner}")


# Rows of the specification

def worst(values, limit):
    """Corner and value of the worst figure: the lowest against a minimum, the highest against a maximum."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    pick = min if limit == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def status_text(status):
    """signoff's status with its note on undrawn blocks taken out (the netlist has its own column)."""
    return status.replace(" on the schematic", "")


def spec_rows(signoff_root, limits_path, pending):
    specs, corners = read_limits(limits_path)
    spec_folder = need_folder(Path(signoff_root) / "spec", "the sign-off run's spec folder")
    table = read_table(spec_folder / "table.md")
    values = read_values(spec_folder / "values.csv")
    if len(table) != len(specs):
        raise DatasheetError(
            f"{spec_folder / 'table.md'} has {len(table)} rows, the limits have {len(specs)} [[spec]] entries"
        )

    rows = []
    for spec, line in zip(specs, table):
        if line["Row"] != spec["about"]:
            raise DatasheetError(f"table.md row '{line['Row']}' is not spec {spec['name']} ('{spec['about']}')")
        limit = "min" if "min" in spec else "max"
        row = {
            "name": spec["name"],
            "about": spec["about"],
            "limit": spec[limit],
            "limit_kind": limit,
            "unit": spec["unit"],
            "stretch": bool(spec.get("stretch")),
            "statistic": spec.get("statistic"),
            "status": status_text(line["Status"]),
            "pending": pending.get(PENDING_PREFIX + spec["name"]),
            "bench": spec["figure"].split(".", 1)[0],
        }

        side = min if limit == "min" else max
        measured = {where: (side(entry[0]), *entry[1:]) for where, entry in values.get(spec["name"], {}).items()}
        if measured:
            corner, value = worst({where: entry[0] for where, entry in measured.items()}, limit)
            check_worst(spec["name"], value, corner, line)
            netlists = {entry[2] for entry in measured.values()}
            if len(netlists) != 1:
                raise DatasheetError(f"values.csv gives {spec['name']} on different netlists {sorted(netlists)}")
            row.update(worst=value, corner=corner, values=measured, netlist=netlists.pop())
        elif line["Worst"]:
            raise DatasheetError(f"table.md gives {spec['name']} a worst figure but values.csv has no value")
        else:
            row.update(worst=None, corner=None, values={}, netlist=None)
            if row["pending"] is None:
                raise DatasheetError(f"{spec['name']} has no value and no entry in the pending list")

        row["source"] = row_source(signoff_root, row)
        rows.append(row)
    return rows, corners


def check_worst(name, value, corner, line):
    try:
        listed = float(line["Worst"])
    except ValueError:
        raise DatasheetError(f"table.md gives {name} no worst figure, while values.csv has one") from None
    if not np.isclose(value, listed, rtol=1e-3, atol=0) or corner != line["Where"]:
        raise DatasheetError(
            f"{name}: values.csv gives {value:g} at {corner} as the worst, table.md {line['Worst']} at {line['Where']}"
        )


def row_source(signoff_root, row):
    """Model, schematic or core extracted, from values.csv's netlist and the run's cells."""
    if row["netlist"] == "model" or row["bench"] == "model":
        return "model"
    folder = Path(signoff_root) / "spec" / row["bench"]
    if not folder.is_dir():
        if row["pending"] is not None:
            return "not run"
        raise DatasheetError(f"{folder}: no such folder (runs of {row['name']})")
    runs = sorted(run for run in folder.iterdir() if (run / "cells.spice").is_file())
    if not runs:
        raise DatasheetError(f"{folder}: no run folder with a cells.spice")
    labels = {netlist_label(extracted_blocks(run)) for run in runs}
    if len(labels) != 1:
        raise DatasheetError(f"{folder}: runs on different netlists {sorted(labels)}")
    return labels.pop()


# Formatting

def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = int(np.floor(np.log10(abs(value))))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def limit_text(row):
    word = "at least" if row["limit_kind"] == "min" else "at most"
    return f"{word} {row['limit']:g} {row['unit']}"


def corner_text(name, corners):
    corner = corners[name]
    return f"{name} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C)"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# Runs and their descriptions

class Runs:
    """The input folders and the words that name each one in the text."""

    def __init__(self, options):
        self.signoff = need_folder(options.signoff, "the sign-off run")
        self.schematic = need_folder(options.schematic, "the schematic runs of make compare")
        self.extracted = need_folder(options.extracted, "the extracted runs of make compare")
        self.corners = need_folder(options.corners, "the recorded runs of make corners")
        self.waves = need_folder(options.waves, "the start-up and load-step waveforms")
        self.model = Path(options.model)
        self.supply_step = Path(options.supply_step)
        report = need_file(self.signoff / "report.json", "the sign-off run's report")
        try:
            self.verdict = json.loads(report.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{report}: no verdict") from None

    def name(self, folder):
        folder = Path(folder)
        if folder.resolve() == self.signoff.resolve():
            return f"the sign-off run `signoff run signoff/abidingrail.toml` (in {folder})"
        spec = need_folder(folder / "spec", "a signoff sim run")
        benches = sorted(path for path in spec.iterdir() if path.is_dir())
        if not benches:
            raise DatasheetError(f"{spec}: no bench folder")
        corners = {run.name for bench in benches for run in bench.iterdir() if run.is_dir()}
        corners = [corner for corner in CORNERS if corner in corners] + sorted(corners - set(CORNERS))
        return (f"`signoff sim` of {', '.join(bench.name for bench in benches)} at {', '.join(corners)} "
                f"(in {folder})")


def caption(runs, folder, bench, corners, extra=""):
    """Which run, bench, corners and netlist made a figure."""
    labels = sorted({netlist_label(extracted_blocks(run_folder(folder, bench, corner))) for corner in corners})
    return f"Source: {bench} at {', '.join(corners)}, {' and '.join(labels)}, from {runs.name(folder)}{extra}."


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {PLOT_LIMIT_BYTES}")
    return path


def psrr_curve(folder, bench, corner):
    path = run_folder(folder, bench, corner) / "psrr.dat"
    try:
        data = read_wrdata(path)
    except DataError as error:
        raise DatasheetError(str(error)) from None
    for name in ("vin", "vout"):
        if name not in data or not np.iscomplexobj(data[name]):
            raise DatasheetError(f"{path}: no complex vector '{name}'")
    return data["frequency"], 20 * np.log10(np.abs(data["vin"]) / np.abs(data["vout"]))


def plot_psrr(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for axis, (bench, title) in zip(axes, (("psrr", "active, 10 mA"), ("psrr_sleep", "sleep, 1 mA"))):
        for corner in CORNERS:
            frequency, psrr = psrr_curve(runs.extracted, bench, corner)
            axis.semilogx(frequency, psrr, color=COLOURS[corner], label=f"{corner} extracted")
            frequency, psrr = psrr_curve(runs.schematic, bench, corner)
            axis.semilogx(frequency, psrr, color=COLOURS[corner], linestyle="--", label=f"{corner} schematic")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("PSRR (dB)")
    axes[1].legend(fontsize=6)
    return save(figure, out / "psrr.png")


def regulation_samples(runs, corner):
    """regulation.dat of every mismatch sample at a corner, and the samples that have none."""
    folder = need_folder(runs.signoff / "spec" / "regulation", "regulation runs")
    pattern = re.compile(rf"{corner}(_vdd_[0-9.]+)?_sample_(\d+)")
    samples, missing = [], []
    for run in sorted(folder.iterdir()):
        match = pattern.fullmatch(run.name)
        if not match:
            continue
        path = run / "regulation.dat"
        if path.is_file():
            try:
                data = read_wrdata(path)
            except DataError as error:
                raise DatasheetError(str(error)) from None
            data["sample"] = int(match[2])
            samples.append(data)
        else:
            missing.append(int(match[2]))
    if not samples:
        raise DatasheetError(f"{folder}: no regulation.dat at {corner}")

    # A sample whose sweep stopped part way counts with those that found no operating point.
    points = max(len(data["load"]) for data in samples)
    whole = [data for data in samples if len(data["load"]) == points]
    missing += [data["sample"] for data in samples if len(data["load"]) != points]
    return whole, sorted(missing)


def plot_regulation(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    missing = {}
    for corner in CORNERS:
        samples, missing[corner] = regulation_samples(runs, corner)
        for axis, which in zip(axes, ("active", "sleep")):
            curves = []
            for data in samples:
                pin = data["pin"]
                keep = pin > 0.99 * pin.max() if which == "active" else pin < 1e-6
                order = np.argsort(data["load"][keep])
                curves.append((data["load"][keep][order], data["vout"][keep][order]))
            load = curves[0][0]
            if any(curve[0].shape != load.shape or not np.allclose(curve[0], load) for curve in curves):
                raise DatasheetError(f"regulation samples at {corner} sweep different loads")
            vout = np.array([curve[1] for curve in curves])
            axis.plot(load * 1e3, vout.mean(axis=0), color=COLOURS[corner], label=f"{corner}, {len(samples)} samples")
            for bound in (vout.min(axis=0), vout.max(axis=0)):
                axis.plot(load * 1e3, bound, color=COLOURS[corner], linestyle=":", linewidth=1)
    for axis, which in zip(axes, ("active", "sleep")):
        axis.set_title(which, fontsize=9)
        axis.set_xlabel("load (mA)")
        axis.grid(True, alpha=0.3)
    axes[1].set_xscale("log")
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=6)
    save(figure, out / "regulation.png")
    return missing


def plot_load_step(runs, out):
    path = run_folder(runs.waves, "load_step", "tt") / "step.dat"
    data = read_vectors(path, ("vout", "load"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    top.plot(data["time"] * 1e6, data["vout"] * 1e3)
    top.set_ylabel("VOUT (mV)")
    top.grid(True, alpha=0.3)
    bottom.plot(data["time"] * 1e6, data["load"] * 1e3, color="tab:grey")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    return save(figure, out / "load_step.png")


def read_vectors(path, names):
    try:
        data = read_wrdata(path)
    except DataError as error:
        raise DatasheetError(str(error)) from None
    for name in names:
        if name not in data:
            raise DatasheetError(f"{path}: no vector '{name}' (the bench must write it)")
    return data


LOOP_FILE = re.compile(r"lg_(active|sleep)_(\w+)_v\.dat")


def loop_gains(folder):
    """Loop gain of every load point of a loop_gain run, by Tian's method."""
    loops = {}
    for path_v in sorted(Path(folder).glob("lg_*_v.dat")):
        match = LOOP_FILE.fullmatch(path_v.name)
        if not match:
            raise DatasheetError(f"{path_v}: expected lg_<active|sleep>_<load>_v.dat")
        path_i = path_v.with_name(path_v.name[:-6] + "_i.dat")
        first = read_vectors(path_v, ("vx", "iv"))
        second = read_vectors(need_file(path_i, "the current run of a Tian probe"), ("vx", "iv"))
        if first["frequency"].shape != second["frequency"].shape:
            raise DatasheetError(f"{path_v.name} and {path_i.name} sweep different frequencies")
        try:
            gain = loop_gain_tian(first["vx"], first["iv"], second["vx"], second["iv"])
            margin = phase_margin_deg(first["frequency"], gain)
        except MeasureError as error:
            raise DatasheetError(f"{path_v}: {error}") from None
        loops[(match[1], match[2])] = (first["frequency"], gain, margin)
    if not loops:
        raise DatasheetError(f"{folder}: no lg_*_v.dat")
    return loops


def load_value(text):
    scale = {"u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"(\d+)([um])", text)
    if not match:
        raise DatasheetError(f"load point '{text}' is not a number with u or m")
    return int(match[1]) * scale[match[2]]


def load_text(text):
    return text.replace("u", " uA").replace("m", " mA")


def plot_loop_gain(runs, out):
    loops = loop_gains(run_folder(runs.signoff, "loop_gain", "tt"))
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), sharex=True)
    for column, which in enumerate(("active", "sleep")):
        points = sorted((load_value(load), load) for kind, load in loops if kind == which)
        if not points:
            raise DatasheetError(f"loop_gain at tt has no point in the {which} range")
        for _, load in points:
            frequency, gain, margin = loops[(which, load)]
            label = f"{load_text(load)}, {margin.phase_deg:.0f} deg"
            axes[0][column].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            axes[1][column].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
        axes[0][column].set_title(which, fontsize=9)
        axes[0][column].axhline(0, color="grey", linewidth=0.5)
        axes[0][column].legend(fontsize=6)
        axes[1][column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row][column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("phase of T (deg)")
    save(figure, out / "loop_gain.png")
    return loops


def plot_startup(runs, out):
    path = run_folder(runs.waves, "startup", "tt") / "startup.dat"
    data = read_vectors(path, ("vin_a", "vout_a", "well_a", "vin_s", "vout_s", "well_s"))
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    top.plot(time, data["vin_a"], color="tab:grey", label="VIN")
    top.plot(time, data["vout_a"], label="VOUT, active")
    top.plot(time, data["vout_s"], linestyle="--", label="VOUT, sleep")
    top.set_ylabel("V")
    top.legend(fontsize=6)
    top.grid(True, alpha=0.3)
    bottom.plot(time, data["vin_a"] - data["well_a"], label="active")
    bottom.plot(time, data["vin_s"] - data["well_s"], linestyle="--", label="sleep")
    bottom.axhline(0.3, color="grey", linestyle=":")
    bottom.set_ylabel("VIN - WELL (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=6)
    bottom.grid(True, alpha=0.3)
    return save(figure, out / "startup.png")


def plot_well_supply(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    for corner in CORNERS:
        path = run_folder(runs.corners, "well_supply", corner) / "well_supply.dat"
        data = read_vectors(path, ("vin", "well", "vout"))
        top.plot(data["vin"], (data["vin"] - data["well"]) * 1e3, color=COLOURS[corner], label=corner)
        bottom.plot(data["vin"], data["vout"] * 1e3, color=COLOURS[corner])
    for axis in (top, bottom):
        axis.axvspan(1.15, 1.32, color="grey", alpha=0.1)
        axis.grid(True, alpha=0.3)
    top.set_ylabel("VIN - WELL (mV)")
    top.legend(fontsize=6)
    bottom.set_ylabel("VOUT (mV)")
    bottom.set_xlabel("VIN (V)")
    return save(figure, out / "well_supply.png")


# Sections

def header(runs, options):
    inputs = [
        ("rows of the specification", runs.name(runs.signoff) + f", verdict {runs.verdict}"),
        ("schematic curves", runs.name(runs.schematic)),
        ("extracted curves", runs.name(runs.extracted)),
        ("recorded runs", runs.name(runs.corners)),
        ("start-up and load-step waveforms", runs.name(runs.waves)),
    ]
    if (runs.supply_step / "spec").is_dir():
        inputs.append(("supply steps", runs.name(runs.supply_step)))
    if runs.model.is_dir():
        inputs.append(("behavioural model", f"`make model`: the model bench (in {runs.model / 'bench'}) and the "
                                            f"long records (in {runs.model / 'records'})"))
    command = " ".join(["python -m abidingrail.datasheet", *options.command])
    lines = [
        "# AbidingRail datasheet",
        "",
        f"This datasheet and its plots were generated by `{command}` (the command behind `make datasheet`) "
        "from these runs:",
        "",
    ]
    lines += [f"- {what}: {text}" for what, text in inputs]
    return "\n".join(lines)


def description(rows):
    by_name = {row["name"]: row for row in rows}

    def figure(*names):
        rows = [by_name[name] for name in names]
        if any(row["worst"] is None for row in rows):
            return "(not measured, see below)"
        pick = min if rows[0]["limit_kind"] == "min" else max
        return f"{number(pick(row['worst'] for row in rows))} {rows[0]['unit']}"

    return f"""AbidingRail is a capacitor-less LDO regulator for IHP SG13G2. It turns a noisy 1.15 to 1.32 V digital
rail into a quiet 0.90 V rail for a biopotential front end, from 10 uA to 10 mA in two load ranges selected
by the RANGE pin. Its supply rejection above a few hundred hertz comes from bulk-driven feed-forward: an
amplifier drives the n-well of the PMOS pass device with the supply ripple times K (about 6), so that the
ripple reaching the output through the pass device's source, gate and well cancels. A replica of the pass
device measures the load current and trims K to the load.

## Features

- PSRR of {figure('psrr_10hz')} at 10 Hz and {figure('psrr_100khz')} at 100 kHz at 10 mA, and
  {figure('psrr_sleep_10khz')} at 10 kHz in sleep at 1 mA (worst corner)
- output 0.90 V untrimmed, {figure('vout_low')} to {figure('vout_high')} at 3 sigma of mismatch at VIN = 1.15 V over both ranges' loads, with no capacitor beyond the 50 pF on chip
- two load ranges: active from 0.5 to 10 mA and sleep from 10 uA to 1 mA
- quiescent current {figure('iq_active')} active and {figure('iq_sleep')} in sleep (typical)
- load step of 0.5 to 10 mA in 1 us moves the output by at most {figure('load_step_dv')}
- phase margin of at least {figure('pm_active', 'pm_sleep')} over both ranges' loads

The figures above come from the sign-off run with the core extracted, and they and the tables below
give the worst over the three sign-off corners. "Core extracted"
means that pass_device, level_shift and ff_amp are simulated from their extracted layouts and every
other block from its schematic, with the kit's models, estimated wire loads between blocks and the pass
device's well junction. signoff itself labels every row "on the schematic" while any block is undrawn,
so the netlist column below is read from the cells that each run simulated."""


def ports():
    rows = [
        ("VIN", "supply", "1.15 to 1.32 V", "input rail, also supplies every block"),
        ("VOUT", "output", "0.90 V", "regulated rail, 10 uA to 10 mA, 50 pF load"),
        ("VSS", "ground", "0 V", "ground and substrate"),
        ("VREF", "input", "0.40 V", "reference, drives only a gate"),
        ("IBIAS", "input", "1.0 uA into the pin", "bias current into a diode-connected NMOS"),
        ("RANGE", "input", "0 or VIN", "high selects active (0.5 to 10 mA), low selects sleep (10 uA to 1 mA)"),
    ]
    return "## Ports\n\n" + markdown_table(("port", "direction", "level", "meaning"), rows)


def conditions(corners):
    rows = [
        ("supply VIN", "1.15", "1.32", "V"),
        ("supply ramp from 0 V to 1.15 V", "", "10", "us"),
        ("temperature", "0", "85", "C"),
        ("load current, active range (RANGE high)", "0.5", "10", "mA"),
        ("load current, sleep range (RANGE low)", "0.01", "1", "mA"),
        ("reference VREF", "0.40", "0.40", "V"),
        ("bias current IBIAS", "1.0", "1.0", "uA"),
        ("output capacitance (cap_cmim on chip)", "50", "50", "pF"),
        ("supply ripple, peak, at 100 kHz", "", "10", "mV"),
    ]
    corner_rows = [
        (name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", corner.get("res", "typical"))
        for name, corner in corners.items()
    ]
    return f"""## Operating conditions

{markdown_table(("condition", "min", "max", "unit"), rows)}

VIN must rise from 0 V to its range within 10 us, with VREF and IBIAS already present. Bias-good is a
timer that the bias current starts, so a slower ramp (100 us or 1 ms) ends the well preset while VIN is
still low. The well then stays near VIN, the feed-forward is lost, and the PSRR and ripple headroom rows
fail. A reference or bias current that arrives after the supply, or a dip of VIN below its range that
does not reach 0 V, leaves the well outside its window for milliseconds, so after such a dip VIN must
fall to 0 V before it rises again. The start-up run below gives IBIAS from t = 0 and ramps VREF with
VIN, and a VREF held at 0.40 V before VIN rises was not run.

The ripple limit is set by the well's forward bias. Under 30 mV of ripple the well falls more than
0.3 V below the source (see the recorded runs below), so 10 mV is what the part allows. Every figure
in this datasheet comes from one of these corners:

{markdown_table(("corner", "transistors", "supply", "temperature", "resistors and capacitors"), corner_rows)}"""


def spec_section(rows, corners):
    table = []
    for row in rows:
        name = row["about"] + (" (stretch)" if row["stretch"] else "")
        if row["worst"] is None:
            worst, corner = "", ""
        else:
            worst = f"{number(row['worst'])} {row['unit']}"
            corner = row["corner"]
            if row["statistic"]:
                worst += f" ({row['statistic']})"
        table.append((f"`{row['name']}`", name, limit_text(row), worst, corner, row["source"], row["status"]))
    return f"""## Electrical characteristics

Every row of the specification, with its worst figure over the corners and the netlist it was measured on.
From the sign-off run's table and values.

{markdown_table(("row", "parameter", "limit", "worst", "corner", "netlist", "status"), table)}"""


def quiescent_section(runs, rows):
    folder = run_folder(runs.signoff, "quiescent", "tt")
    figures = read_figures(folder)
    table = [
        (which, load, f"{number(figures[name] * 1e6)} uA", f"{number(IBIAS_UA, 2)} uA")
        for name, which, load in QUIESCENT_POINTS
    ]
    netlist = netlist_label(extracted_blocks(folder))
    return f"""## Quiescent current

Quiescent current is the current drawn from VIN less the load current. The bias current that the IBIAS
pin takes from its source comes on top of it and is listed beside it. The limits are
{limit_text(next(row for row in rows if row['name'] == 'iq_active'))} active and
{limit_text(next(row for row in rows if row['name'] == 'iq_sleep'))} in sleep, at the typical corner.

{markdown_table(("range", "load", "quiescent current", "IBIAS"), table)}

Source: quiescent at tt, {netlist}, from {runs.name(runs.signoff)}."""


def curves_section(runs, out, final, doc):
    """Plots into out, with links to where they will stand (final)."""
    relative = final.relative_to(doc.parent) if final.resolve().is_relative_to(doc.parent.resolve()) else final.resolve()
    plot_psrr(runs, out)
    missing = plot_regulation(runs, out)
    plot_load_step(runs, out)
    loops = plot_loop_gain(runs, out)
    plot_startup(runs, out)
    plot_well_supply(runs, out)

    failed = [
        f"{len(samples)} of the samples at {corner} (seeds {', '.join(str(s) for s in samples)}) found no "
        "operating point and are not drawn" for corner, samples in missing.items() if samples
    ]
    failed_text = (" " + "; ".join(failed).capitalize() + ".") if failed else ""
    margins = ", ".join(
        f"{margin.phase_deg:.1f} deg at {load_text(load)} {which}"
        for (which, load), (_, _, margin) in sorted(loops.items(), key=lambda item: (item[0][0], load_value(item[0][1])))
    )

    def regulation_caption():
        corners = ", ".join(CORNERS)
        return f"Source: regulation at {corners} with VIN = 1.15 V, every mismatch sample, from {runs.name(runs.signoff)}"

    return f"""## Typical curves

Supply rejection in both ranges. Solid lines are with the core extracted and dashed lines from the
schematic.

![PSRR]({relative}/psrr.png)

{caption(runs, runs.extracted, 'psrr', CORNERS)}
{caption(runs, runs.schematic, 'psrr', CORNERS)}
{caption(runs, runs.extracted, 'psrr_sleep', CORNERS)}
{caption(runs, runs.schematic, 'psrr_sleep', CORNERS)}

Load regulation at VIN = 1.15 V. The solid line is the mean over the fixed-seed mismatch samples and the
dotted lines are their lowest and highest output.

![load regulation]({relative}/regulation.png)

{regulation_caption()}, {netlist_label(extracted_blocks(next(iter(sorted((runs.signoff / 'spec' / 'regulation').iterdir())))))}.{failed_text}

Load step from 0.5 to 10 mA and back with 1 us edges, active range, into the 50 pF output capacitor.

![load step]({relative}/load_step.png)

{caption(runs, runs.waves, 'load_step', ('tt',))}

Loop gain of the regulation loop at each range's loads, broken at FB by Tian's probe. The phase margins
are {margins}.

![loop gain]({relative}/loop_gain.png)

{caption(runs, runs.signoff, 'loop_gain', ('tt',))}

Start-up from VIN = 0 with a 10 us supply ramp, the longest that the part allows (see the operating
conditions), one chip in each range, 0.9 kOhm load, no initial operating point.

![start-up]({relative}/startup.png)

{caption(runs, runs.waves, 'startup', ('tt',))}

Well level and output against the supply, active range at 10 mA. The shaded span is the operating supply.

![well level]({relative}/well_supply.png)

{caption(runs, runs.corners, 'well_supply', CORNERS)}"""


def ff_gain_table(runs):
    pattern = re.compile(r"k_1khz_vin(\d+)_(active|sleep)_(\w+)")
    table = {}
    worst_pct = {}
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.corners, "ff_gain", corner))
        names = figures.names(pattern.pattern)
        if not names:
            raise DatasheetError(f"ff_gain at {corner} prints no k_1khz_* figure")
        for name in names:
            point = name[len("k_1khz_"):]
            k_low = figures[f"k_1khz_{point}"]
            k_high = figures[f"k_100khz_{point}"]
            optimum = figures[f"k_opt_1khz_{point}"]
            table.setdefault(point, {})[corner] = f"{k_low:.2f}, {k_high:.2f} / {optimum:.2f}"
        worst_pct[corner] = figures["k_ratio_worst_pct"]

    rows = []
    for point in sorted(table, key=point_order):
        match = pattern.fullmatch("k_1khz_" + point)
        supply = f"{int(match[1]) / 100:.2f} V"
        if set(table[point]) != set(CORNERS):
            raise DatasheetError(f"ff_gain point {point} is missing at {sorted(set(CORNERS) - set(table[point]))}")
        rows.append((supply, match[2], load_text(match[3]),
                     *(table[point][corner] for corner in CORNERS)))
    worst_text = ", ".join(f"{number(worst_pct[corner], 2)} % at {corner}" for corner in CORNERS)
    return rows, worst_text


def point_order(point):
    match = re.fullmatch(r"vin(\d+)_(active|sleep)_(\w+)", point)
    return int(match[1]), match[2], load_value(match[3])


def recorded_section(runs, pending):
    rows, worst_text = ff_gain_table(runs)
    ff_gain_caption = caption(runs, runs.corners, "ff_gain", CORNERS)

    supply_step = supply_step_text(runs, pending)

    sleep_rows = []
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.corners, "load_step_sleep", corner))
        sleep_rows.append((corner, f"{number(figures['dv_edge1_mv'])} mV", f"{number(figures['settle_edge1_us'])} us",
                           f"{number(figures['dv_edge2_mv'])} mV", f"{number(figures['settle_edge2_us'])} us"))

    range_rows = []
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.signoff, "range_change", corner))
        range_rows.append((corner, f"{number(figures['vout_before'])} V", f"{number(figures['vout_low'])} V",
                           f"{number(figures['vout_high'])} V", f"{number(figures['dv_max_mv'])} mV"))

    ripple_rows = []
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.signoff, "ripple", corner))
        ripple_rows.append((
            corner,
            f"{number(figures['well_below_source_max_v'])} V", f"{number(figures['ff_headroom_min_v'])} V",
            f"{number(figures['vout_ripple_pp_v'] * 1e3)} mV",
            f"{number(figures['well_below_source_30mv_max_v'])} V", f"{number(figures['ff_headroom_30mv_min_v'])} V",
            f"{number(figures['vout_ripple_30mv_pp_v'] * 1e3)} mV",
        ))

    window_rows = []
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.corners, "ea_window", corner))
        points = [name[len("eaout_"):-len("_v")] for name in figures.names(r"eaout_\w+_v")]
        if not points:
            raise DatasheetError(f"ea_window at {corner} prints no eaout_* figure")
        for point in sorted(points, key=lambda text: (text.split("_")[0], load_value(text.split("_")[1]))):
            which, load = point.split("_")
            window_rows.append((corner, which, load_text(load),
                                f"{number(figures[f'eaout_{point}_v'])} V",
                                f"{number(figures[f'gain_{point}_db'])} dB"))

    return f"""## Recorded runs

These runs have no row of their own in the specification. They are made by `make corners` at every
corner, except the ripple and range-change runs, which are benches of the sign-off run.

### Feed-forward gain against its optimum

K = WELL/VIN at 1 kHz and 100 kHz against the optimum K, the well gain that nulls the output ripple
with the gate held. Each cell gives K at 1 kHz, K at 100 kHz and, after the slash, the optimum.
The worst deviation from the optimum is {worst_text}.

{markdown_table(("VIN", "range", "load", *CORNERS), rows)}

{ff_gain_caption}

### Supply steps

{supply_step}

### Load steps in sleep

A load step between 10 uA and 1 mA with 1 us edges, sleep range. Edge 1 rises and edge 2 falls.

{markdown_table(("corner", "edge 1 excursion", "edge 1 settling", "edge 2 excursion", "edge 2 settling"), sleep_rows)}

{caption(runs, runs.corners, 'load_step_sleep', CORNERS)}

### Range changes

RANGE toggles from active to sleep and back under a 1 mA load.

{markdown_table(("corner", "VOUT before", "lowest", "highest", "largest excursion"), range_rows)}

{caption(runs, runs.signoff, 'range_change', CORNERS)}

### Supply ripple of 10 and 30 mV

Ripple at 100 kHz on VIN, active range, 10 mA. With 30 mV peak the well falls more than the 0.3 V allowed
below the source.

{markdown_table(("corner", "well below source, 10 mV", "ff_amp headroom, 10 mV", "VOUT ripple, 10 mV",
                 "well below source, 30 mV", "ff_amp headroom, 30 mV", "VOUT ripple, 30 mV"), ripple_rows)}

{caption(runs, runs.signoff, 'ripple', CORNERS)}

### Error amplifier window

The error amplifier's output level and its gain at 10 Hz in the closed loop, at each range's lightest
and heaviest load.

{markdown_table(("corner", "range", "load", "EAOUT", "gain at 10 Hz"), window_rows)}

{caption(runs, runs.corners, 'ea_window', CORNERS)}"""


SUPPLY_STEPS = (("up20", "+20 mV"), ("down20", "-20 mV"), ("up50", "+50 mV"), ("down50", "-50 mV"))


def supply_step_text(runs, pending):
    folder = runs.supply_step / "spec" / "supply_step"
    if not folder.is_dir():
        if "supply_step" in pending:
            return f"Not measured: {pending['supply_step']} (signoff/pending)."
        raise DatasheetError(f"{folder}: no such folder (supply_step runs), and the pending list has no supply_step")

    rows = []
    for corner in CORNERS:
        figures = read_figures(run_folder(runs.supply_step, "supply_step", corner))
        for step, label in SUPPLY_STEPS:
            recovery = (f"{number(figures[f'well_recovery_us_{step}'] / 1e3)} ms"
                        if figures.has(f"well_recovery_us_{step}") else "none within the record")
            rows.append((corner, label, f"{number(figures[f'well_excursion_{step}'])} V",
                         f"{number(figures[f'well_below_source_v_{step}'])} V",
                         f"{number(figures[f'ff_headroom_v_{step}'])} V",
                         f"{number(figures[f'vout_excursion_mv_{step}'])} mV", recovery))
    return f"""VIN steps by 20 and 50 mV both ways with 1 us edges, active range, 10 mA, each held 25 ms (from
1.27 V at the fast corner, so that VIN stays inside 1.15 to 1.32 V). The well's excursion is how far
VIN - WELL moves from its value before the step, and its recovery is the time until VIN - WELL stays
within 5 mV of its settled value.

{markdown_table(("corner", "step", "well excursion", "VIN - WELL, largest", "VIN - WELL, smallest", "VOUT excursion", "well recovery"), rows)}

{caption(runs, runs.supply_step, 'supply_step', CORNERS)}"""


# Behavioural model

MODEL_PARAMETERS = (
    ("gm_ea_a", "error amplifier gm, active", 1e6, "uS"),
    ("go_ea_a", "error amplifier output conductance, active", 1e9, "nS"),
    ("c_m", "Miller capacitor C_M", 1e12, "pF"),
    ("r_m", "nulling resistor R_M", 1e-3, "kOhm"),
    ("gm_buf_a", "gate buffer gm, active", 1e6, "uS"),
    ("pass_vt", "pass device Vt at zero body bias", 1, "V"),
    ("pass_n", "pass device slope factor n", 1, ""),
    ("pass_eta", "pass device body coefficient gmb/gm", 1, ""),
    ("k0_a", "K at 1 mA, active", 1, ""),
    ("fk_a", "K's pole, active", 1e-3, "kHz"),
    ("fc_a", "servo corner, active", 1, "Hz"),
    ("range_fall", "active legs leaving, time constant", 1e6, "us"),
    ("range_rise", "active legs joining, time constant", 1e6, "us"),
)
MODEL_FAULT = "abidingrail:faults:model_k_wrong_load"
RECORDS = ("ripple", "toggles", "step")


def model_card(path):
    """The parameters of a model card written by the model bench."""
    values = {}
    for line in need_file(path, "the model card").read_text().splitlines():
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise DatasheetError(f"{path}: no parameters")
    return values


def read_record(records, record, corner):
    path = need_file(records / f"{record}_{corner}.json", f"the {record} record at {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if data.get("status") not in ("done", "failed"):
        raise DatasheetError(f"{path}: no status")
    return data


def record_source(data):
    return f"model at {data['corner']}, `make {data['target']} CORNER={data['corner']}` (card {data['model_card']})"


def record_rows(records, record, width, rows_of):
    """Rows of a record at each corner; a failed record gets one row with its error."""
    rows = []
    for corner in CORNERS:
        data = read_record(records, record, corner)
        if data["status"] == "failed":
            rows.append((corner, f"failed: {data['error']}", *[""] * (width - 2)))
        else:
            rows += [(corner, *row) for row in rows_of(data["figures"])]
    return rows


def ripple_rows(figures):
    spurs = ", ".join(f"{number(spur['frequency_hz'] / 1e6)} MHz {number(spur['level_dbv'])} dBV"
                      for spur in figures["spurs"][:3])
    return [(f"{number(figures['ripple_100khz']['peak_to_peak_mv'])} mV",
             f"{number(figures['vout_min_v'] * 1e3)} to {number(figures['vout_max_v'] * 1e3)} mV",
             spurs, f"{number(figures['floor_near_100khz_dbv'])} dBV")]


def toggle_rows(figures):
    rows = []
    for key, label in (("down_to_sleep", "to sleep"), ("up_to_active", "to active")):
        largest = figures[key]["largest_mv"]
        rows.append((label, str(figures[key]["count"]),
                     f"{number(largest['p0'])} / {number(largest['p50'])} / {number(largest['p90'])}",
                     f"{number(largest['p100'])} mV"))
    return rows


def step_rows(figures):
    model, transistor = figures["model"], figures["transistor"]
    return [(f"{number(model['dv_edge1_mv'])} / {number(model['dv_edge2_mv'])} mV",
             f"{number(transistor['dv_edge1_mv'])} / {number(transistor['dv_edge2_mv'])} mV",
             f"{number(model['settle_max_us'])} / {number(transistor['settle_max_us'])} us")]


def copy_record_plot(records, record, scratch):
    source = need_file(records / f"{record}_tt.png", f"the {record} record's plot at tt")
    if source.stat().st_size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{source}: {source.stat().st_size} bytes, more than {PLOT_LIMIT_BYTES}")
    shutil.copy(source, scratch / f"model_{record}.png")
    return f"![model {record}](datasheet/model_{record}.png)"


def model_section(model_root, scratch, pending):
    """The model against the transistors, its parameters and its long records."""
    model_root = Path(model_root)
    if not model_root.is_dir():
        raise DatasheetError(f"{model_root}: no such folder (the behavioural model's runs, made by make model)")
    bench = need_folder(model_root / "bench" / "spec" / "model", "the model bench's runs")
    records = need_folder(model_root / "records", "the long records on the model")
    rows = []
    errors = []
    cards = {}
    for corner in CORNERS:
        folder = need_folder(bench / corner, f"the model bench at {corner}")
        figures = read_figures(folder)
        cards[corner] = model_card(folder / "model.spice")
        errors.append(f"{number(figures[MODEL_ERROR], 2)} dB at {corner}")
        for label, model_name, transistor_name in MODEL_FIGURES:
            rows.append((corner, label, f"{number(figures[model_name])} dB", f"{number(figures[transistor_name])} dB"))
    parameters = []
    for name, about, scale, unit in MODEL_PARAMETERS:
        for corner in CORNERS:
            if name not in cards[corner]:
                raise DatasheetError(f"the model card at {corner} has no {name}")
        parameters.append((f"`{name}`", about, *(f"{number(cards[corner][name] * scale)} {unit}".strip()
                                                   for corner in CORNERS)))
    fault = pending.get(MODEL_FAULT)
    if fault:
        reason = fault.split("not caught: ", 1)[-1]
        fault_text = ("The planted fault of the parameter script (K taken at 0.5 mA in place of 10 mA) is not "
                      f"caught (signoff/pending): {reason}.")
    else:
        fault_text = ("The planted fault of the parameter script (K taken at 0.5 mA in place of 10 mA) is caught by "
                      "model_psrr (doc/failures.md gives the corners and the route).")

    first = read_record(records, "ripple", "tt")
    toggles = read_record(records, "toggles", "tt")
    step = read_record(records, "step", "tt")
    return f"""## Behavioural model

model/abidingrail.va writes the regulator as its equations, and the model bench (`signoff sim
signoff/abidingrail.toml model`, run by `make model` at every corner) takes its parameters from block
runs at the same corner, with the drawn blocks extracted, then runs the model and the transistors in the
same surroundings. Its error at 100 kHz, the row model_psrr (at most 3 dB), is {', '.join(errors)}.

{markdown_table(("corner", "PSRR at", "model", "transistors"), rows)}

Source: model and core extracted at {', '.join(CORNERS)}, from the model bench in {bench}.

{fault_text}

Some of the fitted parameters:

{markdown_table(("parameter", "meaning", *CORNERS), parameters)}

Source: the model cards written by the model bench in {bench}.

### Long records on the model

These records are too long for transistors in CI. `make model` runs each at every corner after the model
bench.

Ripple spectrum under a digital load: a seeded pseudo-random load of 1 to 10 mA, a new level every cycle
of a 25 MHz clock with 1 ns edges, for 1 ms, with 10 mV peak of 100 kHz ripple on VIN, active range.
The largest spurs of the output come from the load's own spectrum between 3 and 9 MHz and from the clock's
harmonics. The output swings by the figures below because 1 ns load edges are far faster than the loop.

{markdown_table(("corner", "VOUT ripple at 100 kHz, peak to peak", "VOUT range", "three largest spurs", "floor near 100 kHz"), record_rows(records, 'ripple', 5, ripple_rows))}

{copy_record_plot(records, "ripple", scratch)}

Source: {record_source(first)}, and the same at slow and fast.

Range changes: {toggles['figures']['count']} toggles of RANGE under a 1 mA load, {number(toggles['figures']['spacing_s'] * 1e6)} us apart,
with 10 mV peak of 100 kHz ripple on VIN. The table gives the largest excursion from 0.90 V after each
toggle (lowest, median and 90th percentile over the toggles, then the largest). The model moves far less
than the transistors at a range change (the range_change row above, 113 to 144 mV, most of it in the first
30 ns after the pin moves, whose cause was not found; doc/failures.md). It switches each block's
parameters smoothly, so these figures understate the range change and serve only to show the spread
that the ripple's phase adds.

{markdown_table(("corner", "toggle", "count", "lowest / median / 90 %", "largest"), record_rows(records, 'toggles', 5, toggle_rows))}

{copy_record_plot(records, "toggles", scratch)}

Source: {record_source(toggles)}, and the same at slow and fast.

The model against the transistors on the load step of 0.5 to 10 mA with 1 us edges (edge 1 / edge 2):

{markdown_table(("corner", "model", "transistors, core extracted", "settling, model / transistors"), record_rows(records, 'step', 4, step_rows))}

{copy_record_plot(records, "step", scratch)}

Source: {record_source(step)}, against the load_step run of the sign-off run at the same corner."""


def model_text(runs, pending, scratch):
    if "model" in pending:
        return f"## Behavioural model\n\nNot built: {pending['model']} (signoff/pending)."
    return model_section(runs.model, scratch, pending)


# What is open

def open_section(rows, pending, corners):
    lines = []
    for row in rows:
        status = row["status"]
        if status == "met":
            continue
        text = f"- `{row['name']}` ({row['about']}, {limit_text(row)}): {status}"
        if row["worst"] is not None:
            text += f", worst {number(row['worst'])} {row['unit']} at {corner_text(row['corner'], corners)}"
        if row["pending"]:
            text += f". {row['pending'][0].upper()}{row['pending'][1:]}."
        elif row["stretch"]:
            text += ". It is a stretch row and gates nothing."
        else:
            raise DatasheetError(f"{row['name']} is {status} and the pending list gives no reason")
        lines.append(text)

    rows_by_name = {row["name"] for row in rows}
    # This file's own entry stays until the pending list is brought up to date.
    for key, reason in pending.items():
        name = key[len(PENDING_PREFIX):] if key.startswith(PENDING_PREFIX) else key
        if name in rows_by_name or key == "datasheet":
            continue
        lines.append(f"- {key}: {reason[0].upper()}{reason[1:]}.")

    return "## Not met or not measured\n\nFrom the sign-off run's table and signoff/pending.\n\n" + "\n".join(lines)


def layout_section(doc):
    pictures = []
    for block, name in LAYOUT_PICTURES.items():
        need_file(doc.parent / f"{block}.png", f"the layout picture of {block}")
        pictures.append(f"![{name}]({block}.png)")
    return (
        "## Layout\n\nThe drawn blocks, as `make layout-png` draws them from their GDS.\n\n" + " ".join(pictures)
    )


# Command line

def write(options):
    runs = Runs(options)
    pending = read_pending(options.pending)
    rows, corners = spec_rows(runs.signoff, options.limits, pending)
    doc = Path(options.doc)
    out = Path(options.plots)
    out.parent.mkdir(parents=True, exist_ok=True)

    # Plots go to a scratch folder first, so that a failed run leaves the last datasheet whole.
    with tempfile.TemporaryDirectory(dir=out.parent) as scratch:
        scratch = Path(scratch)
        sections = [
            header(runs, options),
            description(rows),
            ports(),
            conditions(corners),
            spec_section(rows, corners),
            quiescent_section(runs, rows),
            curves_section(runs, scratch, out, doc),
            recorded_section(runs, pending),
            model_text(runs, pending, scratch),
            open_section(rows, pending, corners),
            layout_section(doc),
        ]
        if out.exists():
            shutil.rmtree(out)
        shutil.copytree(scratch, out)
    doc.write_text("\n\n".join(sections) + "\n")
    return doc, sorted(out.glob("*.png"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m abidingrail.datasheet", description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/abidingrail", help="the last signoff run's folder")
    parser.add_argument("--schematic", default="build/compare/schematic", help="make compare's schematic runs")
    parser.add_argument("--extracted", default="build/compare/extracted", help="make compare's extracted runs")
    parser.add_argument("--corners", default="build/corners", help="the recorded runs of make corners")
    parser.add_argument("--waves", help="runs with the start-up and load-step waveforms (default: --signoff)")
    parser.add_argument("--model", default="build/model", help="the behavioural model's runs")
    parser.add_argument("--supply-step", default="build/supply_step", help="the supply_step runs of make corners")
    parser.add_argument("--limits", default="signoff/abidingrail.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    options = parser.parse_args(argv)
    options.command = argv
    if options.waves is None:
        options.waves = options.signoff

    try:
        doc, plots = write(options)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{doc} written, with {', '.join(str(plot) for plot in plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
