import shutil
from types import SimpleNamespace

import pytest

from abidingrail.datasheet import (
    DatasheetError,
    model_section,
    read_figures,
    read_pending,
    read_table,
    read_values,
    spec_rows,
    supply_step_text,
    worst,
)
from conftest import CASES

CASE = CASES / "datasheet"


def rows_of(signoff=CASE / "signoff", limits=CASE / "limits.toml"):
    rows, corners = spec_rows(signoff, limits, read_pending(CASE / "pending"))
    return {row["name"]: row for row in rows}, corners


def copy_signoff(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", folder)
    return folder


# Rows of the specification

def test_known_row_has_its_worst_figure_and_corner():
    rows, corners = rows_of()
    psrr = rows["psrr_10hz"]
    assert psrr["worst"] == 50.25
    assert psrr["corner"] == "slow"
    assert psrr["source"] == "core extracted"
    assert psrr["status"] == "met"
    step = rows["load_step_dv"]
    assert step["worst"] == 42.5
    assert step["corner"] == "slow"
    assert step["source"] == "schematic"
    assert set(corners) == {"tt", "slow"}


def test_unmeasured_row_carries_its_pending_reason():
    rows, _ = rows_of()
    row = rows["vout_low"]
    assert row["worst"] is None
    assert row["status"] == "not measured"
    assert row["pending"] == "two samples find no operating point"


@pytest.mark.parametrize("values", [{"tt": 61.5, "slow": 50.25}, {"slow": 50.25, "tt": 61.5}])
def test_worst_against_a_minimum_is_the_lowest_in_both_orders(values):
    assert worst(values, "min") == ("slow", 50.25)


@pytest.mark.parametrize("values", [{"tt": 30.0, "fast": 42.5}, {"fast": 42.5, "tt": 30.0}])
def test_worst_against_a_maximum_is_the_highest_in_both_orders(values):
    assert worst(values, "max") == ("fast", 42.5)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError, match="no values"):
        worst({}, "min")


def test_table_and_values_that_disagree_fail(tmp_path):
    folder = copy_signoff(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("psrr_10hz,tt,61.5", "psrr_10hz,tt,48.0"))
    with pytest.raises(DatasheetError, match="psrr_10hz: values.csv gives 48 at tt"):
        rows_of(signoff=folder)


def test_unmeasured_row_without_pending_reason_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASE / "limits.toml").read_text().replace('name = "vout_low"', 'name = "vout_high"'))
    with pytest.raises(DatasheetError, match="vout_high has no value and no entry in the pending list"):
        rows_of(limits=limits)


# Missing and garbled inputs

def test_missing_values_file_fails_naming_it(tmp_path):
    folder = copy_signoff(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match=r"values\.csv: no such file"):
        rows_of(signoff=folder)


def test_missing_run_folder_fails_naming_it(tmp_path):
    folder = copy_signoff(tmp_path)
    shutil.rmtree(folder / "spec" / "load_step")
    with pytest.raises(DatasheetError, match=r"load_step: no such folder"):
        rows_of(signoff=folder)


def test_garbled_value_fails_with_its_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_10hz,tt,61.5,dB,schematic\npsrr_10hz,slow,5O.2,dB,schematic\n")
    with pytest.raises(DatasheetError, match=r"values\.csv:3: '5O\.2' is not a number"):
        read_values(path)


def test_short_values_line_fails_with_its_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_10hz,tt,61.5\n")
    with pytest.raises(DatasheetError, match=r"values\.csv:2: 3 fields, expected 5"):
        read_values(path)


def test_repeated_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_10hz,tt,61.5,dB,schematic\npsrr_10hz,tt,60,dB,schematic\n")
    with pytest.raises(DatasheetError, match="psrr_10hz at tt is given twice"):
        read_values(path)


@pytest.mark.parametrize("order", [(0.1930, 0.2050), (0.2050, 0.1930)])
def test_three_sigma_figure_keeps_both_bounds_in_either_order(tmp_path, order):
    path = tmp_path / "values.csv"
    lines = "".join(f'well_shift_low,"fast, 3sigma of 30 samples",{value},V,schematic\n' for value in order)
    path.write_text("row,where,value,unit,netlist\n" + lines)
    values, unit, netlist = read_values(path)["well_shift_low"]["fast, 3sigma of 30 samples"]
    assert (min(values), max(values), unit) == (0.1930, 0.2050, "V")
    path.write_text("row,where,value,unit,netlist\n" + lines + lines.splitlines()[0] + "\n")
    with pytest.raises(DatasheetError, match="is given twice"):
        read_values(path)


def test_garbled_table_line_fails_with_its_line(tmp_path):
    path = tmp_path / "table.md"
    text = (CASE / "signoff" / "spec" / "table.md").read_text()
    path.write_text(text.replace("| load step excursion | at most 100 |", "| load step excursion, at most 100 |"))
    with pytest.raises(DatasheetError, match=r"table\.md:4: not a row of 8 cells"):
        read_table(path)


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| PSRR at 10 Hz | at least 46 | 50.25 | dB | slow | 50.25 | 61.5 | met |\n")
    with pytest.raises(DatasheetError, match=r"table\.md:1: expected the columns"):
        read_table(path)


def test_figure_missing_from_a_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("dv_max_mv = 41.8\n")
    figures = read_figures(tmp_path)
    assert figures["dv_max_mv"] == 41.8
    with pytest.raises(DatasheetError, match="no 'settle_max_us = ...' line"):
        figures["settle_max_us"]


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("dv_max_mv = failed\n")
    with pytest.raises(DatasheetError, match="'dv_max_mv = failed' is not a number"):
        read_figures(tmp_path)["dv_max_mv"]


def test_run_without_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"run\.log: no such file"):
        read_figures(tmp_path)


# Behavioural model

def test_missing_model_folder_fails_naming_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"model: no such folder \(the behavioural model's runs"):
        model_section(tmp_path / "model", tmp_path, {})


def test_model_figures_per_corner(tmp_path):
    text = model_section(CASE / "model", tmp_path, {})
    assert "1.0 dB at tt, 2.5 dB at slow, 1.0 dB at fast" in text
    assert "| slow | 100 kHz | 40.5 dB | 41.5 dB |" in text
    assert "| `c_m` | Miller capacitor C_M | 2.70 pF | 2.70 pF | 2.70 pF |" in text
    assert "caught by model_psrr" in text
    assert sorted(path.name for path in tmp_path.glob("*.png")) == [
        "model_ripple.png", "model_step.png", "model_toggles.png"]


def test_model_records_in_the_datasheet(tmp_path):
    text = model_section(CASE / "model", tmp_path, {"abidingrail:faults:model_k_wrong_load": "it moves 0.3 dB"})
    assert "| tt | 0.171 mV | 716 to 1080 mV |" in text
    assert "| tt | to sleep | 60 | 16.0 / 16.6 / 17.2 | 17.2 mV |" in text
    assert "| slow | failed: no model card |" in text
    assert "| tt | 24.2 / 32.6 mV | 28.6 / 35.5 mV | 0.0840 / 0.0730 us |" in text
    assert "not caught (signoff/pending): it moves 0.3 dB." in text


def test_model_record_missing_or_garbled_fails(tmp_path):
    model = tmp_path / "model"
    shutil.copytree(CASE / "model", model)
    (model / "records" / "step_fast.json").unlink()
    with pytest.raises(DatasheetError, match=r"step_fast\.json: no such file"):
        model_section(model, tmp_path, {})
    (model / "records" / "step_fast.json").write_text("{not json")
    with pytest.raises(DatasheetError, match="not JSON"):
        model_section(model, tmp_path, {})


# Supply steps

def supply_runs(folder):
    return SimpleNamespace(supply_step=folder, name=lambda path: f"`signoff sim` of supply_step (in {path})")


def test_supply_steps_per_corner_and_step():
    text = supply_step_text(supply_runs(CASE / "supply_step"), {})
    assert "| tt | -50 mV | 0.221 V | 0.420 V | 0.199 V | 2.90 mV | 5.94 ms |" in text
    assert "| slow | -20 mV | 0.117 V | 0.316 V | 0.199 V | 1.09 mV | 3.42 ms |" in text
    assert "| fast | -50 mV | 0.211 V | 0.410 V | 0.199 V | 2.90 mV | none within the record |" in text


def test_supply_steps_missing_run_fails_or_is_pending(tmp_path):
    with pytest.raises(DatasheetError, match="no such folder"):
        supply_step_text(supply_runs(tmp_path), {})
    assert "Not measured: not run yet" in supply_step_text(supply_runs(tmp_path), {"supply_step": "not run yet"})
