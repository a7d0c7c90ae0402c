import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from abidingrail import model_bench as bench
from abidingrail import model_fit as fit

CASES = Path(__file__).parent / "cases" / "model"
UT = 0.0258520


# fits on networks with known answers

def test_capacitance_known():
    assert fit.capacitance(2j * math.pi * 1e6 * 3e-12, 1e6) == pytest.approx(3e-12, rel=1e-9)


def test_miller_known_series_rc():
    def admittance(f):
        return 1 / (5e3 + 1 / (2j * math.pi * f * 2.7e-12))

    c_m, r_m = fit.miller(admittance(1e5), 1e5, admittance(1e7), 1e7)
    assert c_m == pytest.approx(2.7e-12, rel=1e-3)
    assert r_m == pytest.approx(5e3, rel=1e-3)


def test_miller_rejects_open_and_inductive_branches():
    with pytest.raises(fit.FitError):
        fit.miller(0, 1e5, 1e-6, 1e7)
    with pytest.raises(fit.FitError):
        fit.miller(-1j * 1e-6, 1e5, 1e-6, 1e7)


def test_ekv_fit_recovers_its_parameters():
    vt, n, current_spec = 0.40, 1.25, 2e-3
    vsg0, vsg1 = 0.47, 0.30
    id0 = fit.ekv_current(vsg0, vt, n, current_spec, UT)
    step = 1e-6
    gm0 = (fit.ekv_current(vsg0 + step, vt, n, current_spec, UT)
           - fit.ekv_current(vsg0 - step, vt, n, current_spec, UT)) / (2 * step)
    id1 = fit.ekv_current(vsg1, vt, n, current_spec, UT)
    assert fit.ekv_fit(vsg0, id0, gm0, vsg1, id1, UT) == pytest.approx((vt, n, current_spec), rel=1e-4)


def test_ekv_fit_needs_the_second_point_below():
    with pytest.raises(fit.FitError):
        fit.ekv_fit(0.3, 1e-3, 0.01, 0.47, 5e-4, UT)
    with pytest.raises(fit.FitError):
        fit.ekv_fit(0.47, 1e-3, float("nan"), 0.3, 5e-5, UT)


def test_drain_fit_recovers_vsat_and_lambda():
    vsd = np.linspace(0.02, 0.5, 60)
    current = 1e-2 * fit.drain_factor(vsd, 0.06, 1.3) / fit.drain_factor(0.3, 0.06, 1.3)
    step = 1e-6
    gds0 = 1e-2 * (fit.drain_factor(0.3 + step, 0.06, 1.3) - fit.drain_factor(0.3 - step, 0.06, 1.3)) / (
        2 * step * fit.drain_factor(0.3, 0.06, 1.3))
    vsat, lam = fit.drain_fit(vsd, current, 0.3, 1e-2, gds0)
    assert vsat == pytest.approx(0.06, rel=0.02)
    assert lam == pytest.approx(1.3, rel=0.05)


def test_crossing_falls_through_in_log():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([100.0, 10.0, 1.0, 0.1])
    assert fit.crossing(x, y, math.sqrt(10)) == pytest.approx(1.5)
    with pytest.raises(fit.FitError):
        fit.crossing(x, y[::-1], 5.0)


def test_well_fit_recovers_gain_corner_and_pole():
    frequency = np.logspace(0, 7, 71)
    response = fit.well_response(frequency, 6.8, 150.0, 8e5)
    gain, corner, pole = fit.well_fit(frequency, response)
    assert gain == pytest.approx(6.8, rel=1e-3)
    assert corner == pytest.approx(150.0, rel=1e-3)
    assert pole == pytest.approx(8e5, rel=1e-3)


def test_well_fit_tells_gains_apart():
    frequency = np.logspace(0, 7, 71)
    low = fit.well_fit(frequency, fit.well_response(frequency, 3.4, 150.0, 8e5))[0]
    high = fit.well_fit(frequency, fit.well_response(frequency, 6.8, 150.0, 8e5))[0]
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_well_fit_rejects_no_gain_and_garbled_records():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(fit.FitError, match="no feed-forward"):
        fit.well_fit(frequency, np.ones(71, dtype=complex))
    broken = fit.well_response(frequency, 6.8, 150.0, 8e5)
    broken[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.well_fit(frequency, broken)
    with pytest.raises(fit.FitError):
        fit.well_fit(frequency[:-1], fit.well_response(frequency, 6.8, 150.0, 8e5))


def test_k_curve_through_three_points():
    loads = np.array([10e-3, 1e-3, 0.5e-3])
    u = np.log(loads / 1e-3)
    gains = 6.5 + 0.25 * u - 0.04 * u * u
    assert fit.k_curve(loads, gains) == pytest.approx((6.5, 0.25, -0.04), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.k_curve([1e-3, 1e-3, 0.5e-3], gains)
    with pytest.raises(fit.FitError):
        fit.k_curve(loads[:2], gains[:2])


def test_model_card_refuses_non_finite_values():
    card = fit.model_card("armodel", "abidingrail_va", {"r_m": 5e3, "c_m": 2.7e-12})
    assert card.splitlines() == [".model armodel abidingrail_va", "+ c_m=2.7e-12", "+ r_m=5000"]
    with pytest.raises(fit.FitError):
        fit.model_card("armodel", "abidingrail_va", {"r_m": float("inf")})


# the bench's block runs on ideal networks of known values

def runner_for(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* no kit models needed\n")
    cells = tmp_path / "cells.spice"
    shutil.copy(CASES / netlist, cells)
    return bench.Runner(tmp_path, header, cells)


OP = {"vin": 1.2, "vout": 0.9, "gate": 0.73, "eaout": 0.52, "well": 1.0, "vref": 0.4, "fb": 0.401,
      "vpt": 1.0, "vbn": 0.33, "vbna": 0.33, "act": 1.2, "load": 10e-3, "label": "10000u"}


def test_divider_parameters_on_known_network(tmp_path):
    runner = runner_for(tmp_path, "divider_rc.spice")
    runner.run("div", bench.divider_deck(OP))
    parameters, extra = bench.divider_parameters(runner)
    assert parameters["r_top"] == pytest.approx(500e3, rel=1e-3)
    assert parameters["r_bottom"] == pytest.approx(400e3, rel=1e-3)
    assert parameters["c_ff"] == pytest.approx(200e-15, rel=1e-3)
    assert extra["c_fb_div"] == pytest.approx(50e-15, rel=1e-3)


def test_amplifier_parameters_on_known_network(tmp_path):
    runner = runner_for(tmp_path, "error_amp_ideal.spice")
    runner.run("ea_active", bench.amplifier_deck(OP, "active"))
    parameters, extra = bench.amplifier_parameters(runner, OP, "active")
    assert parameters["gm_ea_a"] == pytest.approx(100e-6, rel=1e-3)
    assert parameters["go_ea_a"] == pytest.approx(1e-7, rel=1e-2)
    assert parameters["gvin_ea_a"] == pytest.approx(50e-9, rel=1e-2)
    assert parameters["isrc_ea_a"] == pytest.approx(8e-6, rel=0.05)
    assert parameters["isnk_ea_a"] == pytest.approx(8e-6, rel=0.05)
    assert parameters["vos_ea_a"] == pytest.approx(1e-3 + 0.52 * 1e-7 / 100e-6 - 0.8 * 50e-9 / 100e-6 + 0, abs=2e-4)
    assert extra["c_m"] == pytest.approx(2.7e-12, rel=1e-3)
    assert extra["r_m"] == pytest.approx(5e3, rel=1e-2)
    assert extra["c_fb_ea"] == pytest.approx(100e-15, rel=1e-3)


def test_pass_parameters_on_known_network(tmp_path):
    runner = runner_for(tmp_path, "pass_ideal.spice")
    runner.run("pass", bench.pass_deck(OP, bench.top_level()[0]))
    parameters, figures = bench.pass_parameters(runner, OP, 27.0)
    assert parameters["pass_vt"] == pytest.approx(0.40, abs=2e-3)
    assert parameters["pass_n"] == pytest.approx(1.25, rel=0.01)
    assert parameters["pass_eta"] == pytest.approx(0.18, rel=1e-3)
    assert parameters["pass_is"] == pytest.approx(2e-3, rel=0.02)
    assert parameters["pass_vsat"] == pytest.approx(0.06, rel=0.05)
    assert parameters["c_gs"] == pytest.approx(1e-12, rel=1e-3)
    assert parameters["c_gd"] == pytest.approx(0.5e-12, rel=1e-3)
    assert parameters["c_sb"] == pytest.approx(1.2e-12, rel=1e-3)
    assert parameters["c_db"] == pytest.approx(0.6e-12, rel=1e-3)
    assert parameters["iaux0"] == pytest.approx(1e-6, rel=1e-3)
    assert figures["pass_gm"] > 10 * figures["pass_gds"] > 0


# missing or garbled inputs

def test_failed_ngspice_run_is_an_error(tmp_path):
    runner = runner_for(tmp_path, "divider_rc.spice")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        runner.run("broken", "xdiv vout fb 0 nosuchcell\n.control\nop\n.endc")


def test_missing_record_is_an_error(tmp_path):
    runner = runner_for(tmp_path, "divider_rc.spice")
    with pytest.raises(bench.BenchError, match="no such file"):
        runner.data("div_vout.dat")


def test_missing_header_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.Runner(tmp_path, tmp_path / "header.spice", CASES / "divider_rc.spice")


def test_top_level_needs_its_wire_loads(tmp_path):
    wires, diode = bench.top_level()
    assert wires["gate"] == pytest.approx(20e-15)
    assert diode.startswith("xwell WELL VSS ddnwpsub")
    broken = tmp_path / "top.spice"
    broken.write_text("cw_gate GATE VSS 20f\nxwell WELL VSS ddnwpsub w=1u l=1u\n")
    with pytest.raises(bench.BenchError, match="no wire load"):
        bench.top_level(broken)
    broken.write_text("cw_gate GATE VSS twenty\n")
    with pytest.raises(bench.BenchError):
        bench.top_level(broken)


def test_tanh_limit_known_and_too_large():
    current = 8e-6 * math.tanh(100e-6 * 0.1 / 8e-6)
    assert fit.tanh_limit(100e-6, 0.1, current) == pytest.approx(8e-6, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.tanh_limit(100e-6, 0.1, 20e-6)


def test_operating_points_pick_each_load_from_the_sweep(tmp_path):
    names = list(bench.OP_NETS)
    rows = []
    for load in (10e-3, 9.5e-3, 1e-3, 0.5e-3):
        values = {name: 0.5 for name in names}
        values.update(vout=0.9 - load, vin=1.2, isupply=load + 1e-4)
        rows.append(" ".join([f"{load:.6e}"] + [f"{values[name]:.9e}" for name in names]))
    (tmp_path / "op_active.dat").write_text(" v-sweep " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    runner = runner_for(tmp_path, "divider_rc.spice")
    ops = bench.operating_points(runner, "active", (10e-3, 1e-3, 0.5e-3))
    assert [op["vout"] for op in ops] == pytest.approx([0.89, 0.899, 0.8995])
    assert ops[1]["isupply"] == pytest.approx(1.1e-3)
    with pytest.raises(bench.BenchError, match="no point at 2000uA"):
        bench.operating_points(runner, "active", (10e-3, 2e-3, 0.5e-3))


def test_step_tau_of_known_exponentials():
    time = np.linspace(0, 10e-6, 2001)
    rising = np.where(time < 2e-6, 0.0, 1 - np.exp(-(time - 2e-6) / 1.5e-6))
    assert fit.step_tau(time, rising, 2e-6, 10e-6) == pytest.approx(1.5e-6, rel=0.02)
    falling = np.where(time < 2e-6, 0.3, 0.3 * np.exp(-(time - 2e-6) / 0.75e-6))
    assert fit.step_tau(time, falling, 2e-6, 10e-6) == pytest.approx(0.75e-6, rel=0.02)
    with pytest.raises(fit.FitError, match="does not move"):
        fit.step_tau(time, np.ones_like(time), 2e-6, 10e-6)
    with pytest.raises(fit.FitError, match="outside"):
        fit.step_tau(time, rising, 2e-6, 20e-6)
