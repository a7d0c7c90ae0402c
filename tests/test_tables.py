import math
import os
import stat

import numpy as np
import pytest

from abidingrail import size, tables

THERMAL_V = 0.02585
SLOPE = 1.3
SPECIFIC_A = 2e-6
LAMBDA = 0.1
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 4.0)
VSB_V = (-0.2, 0.0, 0.2)
VDS_V = (0.2, 0.6)


# EKV-style synthetic device with known gm/ID
def threshold(vsb):
    return 0.35 + 0.25 * vsb


def ekv_current(length, vgs, vsb, vds):
    x = (vgs - threshold(vsb)) / (2 * SLOPE * THERMAL_V)
    return SPECIFIC_A / length * np.log1p(np.exp(x)) ** 2 * (1 + LAMBDA * vds)


def ekv_gm_id(vgs, vsb):
    x = (vgs - threshold(vsb)) / (2 * SLOPE * THERMAL_V)
    return 1 / (1 + np.exp(-x)) / (SLOPE * THERMAL_V * np.log1p(np.exp(x)))


def ekv_vgs_for_gm_id(target, vsb):
    low, high = -0.5, 2.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if ekv_gm_id(middle, vsb) > target else (low, middle)
    return 0.5 * (low + high)


def synthetic_rows(scale=1.0):
    rows = []
    for length in LENGTHS_UM:
        for vsb in VSB_V:
            for vds in VDS_V:
                for vgs in tables.vgs_grid():
                    current = scale * ekv_current(length, vgs, vsb, vds)
                    gm_id = ekv_gm_id(vgs, vsb)
                    rows.append([length, vgs, vsb, vds, current, gm_id,
                                 gm_id * (1 + LAMBDA * vds) / LAMBDA, 0.2 + 0.1 * vsb])
    return np.array(rows)


@pytest.fixture
def table_folder(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.5), ("ff", 2.0)):
        for device in tables.DEVICES:
            tables.write_table(tmp_path / tables.table_name(corner, device), synthetic_rows(scale))
    return tmp_path


@pytest.fixture
def table(table_folder):
    return tables.read_table(table_folder / tables.table_name("tt", "sg13_lv_pmos"))


# interpolation
def test_point_between_grid_values(table):
    result = size.point(table, 1.0, 0.5125, 0.0, 0.4)
    assert result["id_per_um"] == pytest.approx(ekv_current(1.0, 0.5125, 0.0, 0.4), rel=0.01)
    assert result["gm_id"] == pytest.approx(ekv_gm_id(0.5125, 0.0), rel=0.01)


def test_point_keeps_axes_apart(table):
    forward = size.point(table, 0.25, 0.4, -0.2, 0.2)["id_per_um"]
    reverse = size.point(table, 0.25, 0.4, 0.2, 0.6)["id_per_um"]
    assert forward == pytest.approx(ekv_current(0.25, 0.4, -0.2, 0.2), rel=0.005)
    assert reverse == pytest.approx(ekv_current(0.25, 0.4, 0.2, 0.6), rel=0.005)
    assert size.point(table, 4.0, 0.4, 0.1, 0.2)["id_per_um"] == pytest.approx(
        ekv_current(4.0, 0.4, 0.1, 0.2), rel=0.03)


def test_vgs_for_gm_id(table):
    for target, vsb in ((16, 0.0), (10, -0.2), (22, 0.2)):
        assert size.vgs_for_gm_id(table, 1.0, target, vsb, 0.6) == pytest.approx(
            ekv_vgs_for_gm_id(target, vsb), abs=0.003)


def test_vgs_for_density_inverts_point(table):
    vgs = size.vgs_for_density(table, 0.5, 3e-7, 0.0, 0.6)
    assert ekv_current(0.5, vgs, 0.0, 0.6) == pytest.approx(3e-7, rel=0.01)


# sizing
def test_width_for_gm_id(table_folder):
    bias = size.Bias("sg13_lv_pmos", 1.0, 10e-6, 16, 0.01, True)
    sized = size.size_for_gm_id(size.read_tables(table_folder), "pair_w", "pair", bias)
    vgs = ekv_vgs_for_gm_id(16, 0.0)
    assert sized.value == pytest.approx(10e-6 / ekv_current(1.0, vgs, 0.0, 0.6), rel=0.01)
    gm_ids = {row[0]: row[3] for row in sized.rows}
    assert gm_ids["tt"] == pytest.approx(16, rel=0.01)
    assert gm_ids["ff"] > gm_ids["tt"] > gm_ids["ss"]


def test_pass_fingers(table_folder):
    sized = size.size_pass(size.read_tables(table_folder))
    finger = 0.5 * ekv_current(0.13, 0.58, -0.2, 0.21) * 10
    expected = math.ceil(12e-3 / finger)
    assert sized.value in (expected + expected % 2, expected + 2)
    assert sized.value % 2 == 0


def test_rounding():
    assert size.round_width(25.37, 0.5, True) == 25.5
    assert size.round_width(6.93, 0.5, False) == 7.0
    assert size.round_width(12.6, 1.0, False) == 13.0
    assert size.round_width(0.1, 0.5, False) == 0.5


def test_size_writes_every_parameter(table_folder, tmp_path):
    out = tmp_path / "sizes.spice"
    assert size.main(["--tables", str(table_folder), "--out", str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0] == size.HEADER
    names = [line.split()[1] for line in text if line.startswith(".param")]
    assert names == ["pass_ng", "sense_w", "ea_pair_w", "ea_mirror_w", "ea_out_w", "buf_w", "ff_pair_w"]
    for index, line in enumerate(text):
        if line.startswith(".param"):
            assert text[index - 1].startswith("* ")


# targets outside the table
def test_gm_id_above_table_fails(table):
    with pytest.raises(size.SizingError, match="outside"):
        size.vgs_for_gm_id(table, 1.0, 40, 0.0, 0.6)


def test_density_above_table_fails(table):
    with pytest.raises(size.SizingError, match="outside"):
        size.vgs_for_density(table, 1.0, 1.0, 0.0, 0.6)


def test_bias_outside_grid_fails(table):
    with pytest.raises(size.SizingError, match="VDS"):
        size.point(table, 1.0, 0.5, 0.0, 0.9)
    with pytest.raises(size.SizingError, match="VSB"):
        size.point(table, 1.0, 0.5, -0.3, 0.6)
    with pytest.raises(size.SizingError, match="VGS"):
        size.point(table, 1.0, 1.3, 0.0, 0.6)
    with pytest.raises(size.SizingError, match="L = 0.3"):
        size.point(table, 0.3, 0.5, 0.0, 0.6)


def test_size_fails_on_unreachable_target(table_folder, tmp_path, monkeypatch):
    label, bias = size.PARAMETERS["ea_pair_w"]
    monkeypatch.setitem(size.PARAMETERS, "ea_pair_w", (label, size.Bias(bias.device, 1.0, 10e-6, 45, 0.5, True)))
    out = tmp_path / "sizes.spice"
    assert size.main(["--tables", str(table_folder), "--out", str(out)]) == 1
    assert not out.exists()


# broken tables
def test_missing_table_fails(table_folder, tmp_path):
    (table_folder / tables.table_name("ss", "sg13_lv_pmos")).unlink()
    with pytest.raises(tables.TableError, match="does not exist"):
        size.read_tables(table_folder)
    assert size.main(["--tables", str(table_folder), "--out", str(tmp_path / "sizes.spice")]) == 1


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "table.csv"
    good = synthetic_rows()
    tables.write_table(path, good)
    lines = path.read_text().splitlines()

    broken = {
        "header": ["l_um,vgs_v,vds_v,vsb_v,id_per_um,gm_id,gm_gds,gmb_gm"] + lines[1:],
        "text": lines[:5] + ["0.13,0.2,0,0.2,abc,1,1,1"] + lines[6:],
        "short": lines[:-1],
        "empty": lines[:1],
        "nan": lines[:5] + [lines[5].replace(lines[5].split(",")[5], "nan")] + lines[6:],
    }
    for name, content in broken.items():
        path.write_text("\n".join(content) + "\n")
        with pytest.raises(tables.TableError):
            tables.read_table(path)


# sweep output checks
def test_short_sweep_fails(tmp_path):
    layout = tables.devices_in_deck()
    points = len(tables.vgs_grid()) * len(tables.VSB_V)
    sweep = tmp_path / "sweep.txt"
    check = tmp_path / "check.txt"
    np.savetxt(sweep, np.ones((points - 1, 3 + len(layout))), header="x", comments="")
    np.savetxt(check, np.ones((points, 4)), header="x", comments="")
    with pytest.raises(tables.TableError, match="asked for"):
        tables.reduce_sweep(sweep, check, "sg13_lv_nmos", "tt")


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'doAnalyses: DC: Timestep too small'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    paths = {"lib": "lib", "psp": "psp", "r3": "r3", "mosvar": "mosvar"}
    with pytest.raises(tables.TableError, match="exited with 1"):
        tables.run_sweep("sg13_lv_nmos", "tt", tmp_path / "run", paths)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tables.TableError, match="PDK files not found"):
        tables.pdk_paths()
