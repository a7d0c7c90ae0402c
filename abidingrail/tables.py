# sg13_lv gm/ID, intrinsic gain and body transconductance tables
import argparse
import concurrent.futures
import os
import subprocess
import sys
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", 0.0), "ff": ("mos_ff", 85.0)}

LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.1, 1.2, 0.025
VSB_V = (-0.2, 0.0, 0.2)
VDS_V = (0.2, 0.6)
WIDTH_UM = 10.0
DELTA_V = 0.002

COLUMNS = ("l_um", "vgs_v", "vsb_v", "vds_v", "id_per_um", "gm_id", "gm_gds", "gmb_gm")
VARIANTS = ("base", "gate_up", "gate_down", "drain_up", "drain_down", "body_up", "body_down")

CHECK_DEVICE = (1.0, 0.6, "base")
CHECK_TOLERANCE = 0.02

PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 300


class TableError(RuntimeError):
    pass


def vgs_grid():
    count = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V)) + 1
    return np.round(VGS_START_V + VGS_STEP_V * np.arange(count), 4)


def table_name(corner, device):
    return f"{corner}_{device}.csv"


def pdk_paths():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "lib": kit / "models" / "cornerMOSlv.lib",
        "psp": kit / "osdi" / "psp103.osdi",
        "r3": kit / "osdi" / "r3_cmc.osdi",
        "mosvar": kit / "osdi" / "mosvar.osdi",
    }
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise TableError("PDK files not found: " + ", ".join(missing))
    return paths


def spiceinit(paths):
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi '{paths['psp']}'",
        f"osdi '{paths['r3']}'",
        f"osdi '{paths['mosvar']}'",
        "",
    ])


def devices_in_deck():
    return [(length, vds, variant)
            for length in LENGTHS_UM for vds in VDS_V for variant in VARIANTS]


def deck(device, corner, paths):
    polarity = DEVICES[device]
    section, temperature = CORNERS[corner]
    grid = vgs_grid()

    # Every terminal is driven in physical volts with the source at ground, so a
    # PMOS sees negative gate, drain and well voltages. The offsets below are in
    # the device's own sense: "up" always means more forward voltage.
    step = polarity * DELTA_V
    lines = [
        f"* {device} sweep at {corner}, {temperature:g} C",
        f".lib {paths['lib']} {section}",
        ".options method=gear reltol=1e-6 gmin=1e-15",
        f".temp {temperature:g}",
        "",
        "* swept gate and well",
        "vgate g 0 0",
        "vbody b 0 0",
        f"vgate_up g_up g {step:g}",
        f"vgate_down g_down g {-step:g}",
        f"vbody_up b_up b {step:g}",
        f"vbody_down b_down b {-step:g}",
        "",
        "* one drain source per device for its current",
    ]
    nodes = {
        "base": ("g", 0.0, "b"),
        "gate_up": ("g_up", 0.0, "b"),
        "gate_down": ("g_down", 0.0, "b"),
        "drain_up": ("g", DELTA_V, "b"),
        "drain_down": ("g", -DELTA_V, "b"),
        "body_up": ("g", 0.0, "b_up"),
        "body_down": ("g", 0.0, "b_down"),
    }
    for index, (length, vds, variant) in enumerate(devices_in_deck()):
        gate, drain_offset, body = nodes[variant]
        drain = polarity * (vds + drain_offset)
        lines.append(f"vd{index} d{index} 0 {drain:.4f}")
        lines.append(f"x{index} d{index} {gate} 0 {body} {device} "
                     f"w={WIDTH_UM:g}u l={length:g}u ng=1")

    vgs_start, vgs_stop, vgs_step = (polarity * value for value in (grid[0], grid[-1], VGS_STEP_V))
    vsb_low, vsb_high = min(VSB_V), max(VSB_V)
    vsb_step = VSB_V[1] - VSB_V[0]
    currents = " ".join(f"i(vd{index})" for index in range(len(devices_in_deck())))
    check = devices_in_deck().index(CHECK_DEVICE)
    model_outputs = " ".join(f"@n.x{check}.n{device}[{name}]" for name in ("gm", "gds", "gmb"))
    lines += [
        "",
        ".control",
        f"save all {model_outputs}",
        f"dc vgate {vgs_start:g} {vgs_stop:g} {vgs_step:g} vbody {vsb_low:g} {vsb_high:g} {vsb_step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(g) v(b) {currents}",
        f"wrdata check.txt {model_outputs}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_sweep(device, corner, folder, paths):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(paths))
    (folder / "deck.spice").write_text(deck(device, corner, paths))
    output = folder / "sweep.txt"
    check = folder / "check.txt"
    output.unlink(missing_ok=True)
    check.unlink(missing_ok=True)

    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
        except FileNotFoundError:
            raise TableError("ngspice is not on the PATH")
        except subprocess.TimeoutExpired:
            raise TableError(f"{corner} {device}: ngspice ran past {RUN_TIMEOUT_S} s, see {folder}")
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise TableError(f"{corner} {device}: ngspice exited with {result.returncode}, "
                         f"see {folder / 'ngspice.log'}")
    if not (output.is_file() and check.is_file()):
        raise TableError(f"{corner} {device}: ngspice wrote no sweep, see {folder / 'ngspice.log'}")
    return reduce_sweep(output, check, device, corner), elapsed


def load_columns(path, device, corner, columns):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{corner} {device}: garbled sweep output {path}: {error}")
    points = len(vgs_grid()) * len(VSB_V)
    if data.shape != (points, columns):
        raise TableError(f"{corner} {device}: {path.name} has {data.shape[0]} points and "
                         f"{data.shape[1]} columns, {points} and {columns} were asked for")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{corner} {device}: {path.name} contains non-numbers")
    return data


def reduce_sweep(path, check_path, device, corner):
    polarity = DEVICES[device]
    layout = devices_in_deck()
    data = load_columns(Path(path), device, corner, 3 + len(layout))
    model = np.abs(load_columns(Path(check_path), device, corner, 4)[:, 1:])

    vgs = np.round(polarity * data[:, 1], 4) + 0.0
    vsb = np.round(-polarity * data[:, 2], 4) + 0.0
    if not (np.array_equal(np.unique(vgs), vgs_grid()) and np.array_equal(np.unique(vsb), np.array(VSB_V))):
        raise TableError(f"{corner} {device}: sweep points are not the requested grid")

    # The drain source carries the device current out of its + node for an NMOS
    # and into it for a PMOS, so -polarity * i(vd) is the forward current.
    currents = -polarity * data[:, 3:]
    column = {key: index for index, key in enumerate(layout)}
    rows = []
    for length in LENGTHS_UM:
        for vds in VDS_V:
            def current(variant):
                return currents[:, column[(length, vds, variant)]]

            drain_current = current("base")
            if np.any(drain_current <= 0):
                raise TableError(f"{corner} {device}: non-positive drain current at L = {length} um")
            gm = (current("gate_up") - current("gate_down")) / (2 * DELTA_V)
            gds = (current("drain_up") - current("drain_down")) / (2 * DELTA_V)
            gmb = (current("body_up") - current("body_down")) / (2 * DELTA_V)
            if np.any(gm <= 0) or np.any(gds <= 0):
                raise TableError(f"{corner} {device}: non-positive gm or gds at L = {length} um")

            # differences against the model's own derivatives
            if (length, vds, "base") == CHECK_DEVICE:
                error = np.max(np.abs(np.column_stack([gm, gds, gmb]) / model - 1))
                if error > CHECK_TOLERANCE:
                    raise TableError(f"{corner} {device}: finite differences and the model's gm, gds, "
                                     f"gmb differ by {100 * error:.1f} % at L = {length} um")
            rows.append(np.column_stack([
                np.full_like(vgs, length), vgs, vsb, np.full_like(vgs, vds),
                drain_current / WIDTH_UM, gm / drain_current, gm / gds, gmb / gm,
            ]))
    table = np.vstack(rows)
    order = np.lexsort((table[:, 1], table[:, 3], table[:, 2], table[:, 0]))
    return table[order]


def write_table(path, table):
    formats = ["%.4g", "%.4f", "%.4f", "%.4f", "%.6e", "%.6g", "%.6g", "%.6g"]
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt=formats)


@dataclass
class Table:
    lengths: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    id_per_um: np.ndarray
    gm_id: np.ndarray
    gm_gds: np.ndarray
    gmb_gm: np.ndarray
    source: str = ""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} does not exist, run make tables first")
    with open(path) as handle:
        header = handle.readline().strip()
    if tuple(header.split(",")) != COLUMNS:
        raise TableError(f"table {path} has header '{header}', expected '{','.join(COLUMNS)}'")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"table {path} is garbled: {error}")
    if data.shape[0] == 0 or data.shape[1] != len(COLUMNS):
        raise TableError(f"table {path} is empty or has the wrong number of columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"table {path} contains non-numbers")

    axes = [np.unique(data[:, COLUMNS.index(name)]) for name in ("l_um", "vsb_v", "vds_v", "vgs_v")]
    shape = tuple(len(axis) for axis in axes)
    if data.shape[0] != np.prod(shape):
        raise TableError(f"table {path} has {data.shape[0]} rows, not a full grid of {shape}")
    order = np.lexsort(tuple(data[:, COLUMNS.index(name)] for name in ("vgs_v", "vds_v", "vsb_v", "l_um")))
    data = data[order]
    for axis_index, name in enumerate(("l_um", "vsb_v", "vds_v", "vgs_v")):
        grid = np.broadcast_to(
            axes[axis_index].reshape([-1 if i == axis_index else 1 for i in range(4)]), shape)
        if not np.array_equal(data[:, COLUMNS.index(name)].reshape(shape), grid):
            raise TableError(f"table {path} is not a full grid in {name}")
    if np.any(data[:, COLUMNS.index("id_per_um")] <= 0) or len(axes[3]) < 2:
        raise TableError(f"table {path} has non-positive currents or a single VGS point")

    def field(name):
        return data[:, COLUMNS.index(name)].reshape(shape)

    return Table(*axes, field("id_per_um"), field("gm_id"), field("gm_gds"), field("gmb_gm"),
                 source=str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep sg13_lv MOS tables in ngspice.")
    parser.add_argument("--out", default="build/tables", type=Path)
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        paths = pdk_paths()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_sweep, device, corner, args.out / "run" / f"{corner}_{device}", paths):
                   (corner, device) for corner, device in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, device = futures[future]
            try:
                table, elapsed = future.result()
            except TableError as error:
                failures.append(str(error))
                continue
            target = args.out / table_name(corner, device)
            write_table(target, table)
            print(f"{corner} {device}: {len(table)} rows in {elapsed:.1f} s -> {target}")

    if failures:
        for message in failures:
            print(f"tables: {message}", file=sys.stderr)
        return 1
    print(f"tables: {len(jobs)} sweeps in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
