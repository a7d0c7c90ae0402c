import json
import math
import subprocess
import sys

import numpy as np
import pytest

from abidingrail import records
from abidingrail.measure import MeasureError
from abidingrail.wrdata import DataError, read_wrdata
from conftest import CASES, ROOT

RECORD_CASES = CASES / "records"


# Digital load

def test_load_is_repeatable_for_a_seed():
    first = records.digital_load(7, 200, 25e6, 1e-3, 10e-3, 1e-9)
    again = records.digital_load(7, 200, 25e6, 1e-3, 10e-3, 1e-9)
    other = records.digital_load(8, 200, 25e6, 1e-3, 10e-3, 1e-9)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])


def test_fixed_clock_load_levels_and_edges():
    times, values = records.digital_load(3, 500, 25e6, 1e-3, 10e-3, 1e-9)
    assert times.size == values.size == 2 * 500
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(500 / 25e6)
    assert values.min() >= 1e-3 and values.max() <= 10e-3
    assert values.max() - values.min() > 8e-3

    # each ramp starts on a clock edge and lasts exactly 1 ns
    starts, ends = times[1:-1:2], times[2:-1:2]
    assert np.allclose(starts, np.arange(1, 500) / 25e6, rtol=0, atol=1e-15)
    assert np.allclose(ends - starts, 1e-9, rtol=0, atol=1e-15)

    # the level holds between ramps
    assert np.array_equal(values[1:-1:2], values[0:-2:2])


def test_clock_drawn_each_cycle_stays_in_its_span():
    times, _ = records.digital_load(5, 400, (10e6, 50e6), 1e-3, 10e-3, 1e-9)
    periods = np.diff(times[1:-1:2])
    assert periods.min() >= 1 / 50e6 - 1e-15 and periods.max() <= 1 / 10e6 + 1e-15
    assert periods.max() - periods.min() > 0.5 / 10e6


@pytest.mark.parametrize("arguments", [
    (-1, 10, 25e6, 1e-3, 10e-3, 1e-9),
    (1.5, 10, 25e6, 1e-3, 10e-3, 1e-9),
    (1, 0, 25e6, 1e-3, 10e-3, 1e-9),
    (1, 10, 25e6, 10e-3, 1e-3, 1e-9),
    (1, 10, 25e6, 0, 10e-3, 1e-9),
    (1, 10, 25e6, 1e-3, float("nan"), 1e-9),
    (1, 10, -25e6, 1e-3, 10e-3, 1e-9),
    (1, 10, (50e6, 10e6), 1e-3, 10e-3, 1e-9),
    (1, 10, "fast", 1e-3, 10e-3, 1e-9),
    (1, 10, 25e6, 1e-3, 10e-3, 20e-9),
    (1, 10, 25e6, 1e-3, 10e-3, 0),
])
def test_load_rejects_garbled_options(arguments):
    with pytest.raises(records.RecordError):
        records.digital_load(*arguments)


def test_clock_option():
    assert records.parse_clock("25meg") == pytest.approx(25e6)
    assert records.parse_clock("10meg:50meg") == pytest.approx((10e6, 50e6))
    for text in ("fast", "25mhz", "10meg:20meg:50meg", ""):
        with pytest.raises(records.RecordError):
            records.parse_clock(text)


def test_pwl_source_lists_every_point():
    text = records.pwl_source("vload", "load_set 0", [0, 1e-9, 2e-9], [1e-3, 2e-3, 3e-3])
    assert text.splitlines() == ["vload load_set 0 pwl(", "+ 0 0.001", "+ 1e-09 0.002", "+ 2e-09 0.003 )"]


# Spectrum and spurs

STEP = 50e-9
SAMPLES = 20001


def sines(components):
    time = np.arange(SAMPLES) * STEP
    v = 0.9 + sum(peak * np.sin(2 * np.pi * f * time + 0.3) for f, peak in components)
    return time, v


def largest(components, count):
    return records.spurs(*records.hann_spectrum(*sines(components)), count)


def test_spurs_give_frequencies_and_levels_of_known_sines():
    components = [(123.4e3, 2e-3), (2.5437e6, 0.5e-3), (7.7701e6, 1e-3)]
    found = largest(components, 3)
    expected = sorted(components, key=lambda item: item[1], reverse=True)
    for (frequency, peak), (f, a) in zip(expected, found):
        assert f == pytest.approx(frequency, abs=20)
        assert records.dbv(a) == pytest.approx(records.dbv(peak), abs=0.05)


def test_spectrum_resolution_is_the_record_length():
    frequency, _ = records.hann_spectrum(*sines([(100e3, 1e-3)]))
    assert frequency[1] == pytest.approx(1e3)


def test_spur_level_catches_a_factor_of_two():
    single = largest([(345.6e3, 1e-3)], 1)[0][1]
    double = largest([(345.6e3, 2e-3)], 1)[0][1]
    assert records.dbv(double) - records.dbv(single) == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("peaks", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_largest_spur_is_picked_in_both_orders(peaks):
    components = list(zip((1.2345e6, 4.321e6), peaks))
    found = largest(components, 2)
    first = max(components, key=lambda item: item[1])
    assert found[0][0] == pytest.approx(first[0], abs=20)
    assert found[0][1] > found[1][1]


def test_tone_near_reads_the_ripple_line():
    frequency, spectrum = records.hann_spectrum(*sines([(100e3, 0.1e-3), (3.3e6, 5e-3)]))
    f, peak = records.tone_near(frequency, spectrum, 100e3)
    assert f == pytest.approx(100e3, abs=20)
    assert peak == pytest.approx(0.1e-3, rel=0.01)


def test_dbv_is_against_one_volt_rms():
    assert records.dbv(math.sqrt(2)) == pytest.approx(0.0)
    assert records.dbv(1.0) == pytest.approx(-3.0103, abs=1e-4)


def test_spectrum_rejects_garbled_records():
    time, v = sines([(100e3, 1e-3)])
    uneven = time.copy()
    uneven[100] += 0.3 * STEP
    with_nan = v.copy()
    with_nan[5] = np.nan
    for arguments in ((uneven, v), (time, with_nan), (time[:10], v[:10]), (time, v[:-1])):
        with pytest.raises(MeasureError):
            records.hann_spectrum(*arguments)


# Range toggles

def toggle_record(range_high_first=True):
    """RANGE falls at 100 us and rises at 250 us; VOUT bumps after each."""
    time = np.linspace(0, 400e-6, 40001)
    high = (time < 100e-6) | (time >= 250e-6)
    if not range_high_first:
        high = ~high
    range_v = np.where(high, 1.2, 0.0)
    vout = np.full(time.shape, 0.9)
    vout += 5e-3 * np.exp(-((time - 110e-6) / 2e-6) ** 2) - 2e-3 * np.exp(-((time - 130e-6) / 2e-6) ** 2)
    vout += -7e-3 * np.exp(-((time - 260e-6) / 2e-6) ** 2) + 1e-3 * np.exp(-((time - 280e-6) / 2e-6) ** 2)
    return time, vout, range_v


def test_toggle_excursions_known_answer():
    toggles = records.toggle_excursions(*toggle_record())
    assert [t["direction"] for t in toggles] == ["down", "up"]
    assert [t["time_s"] for t in toggles] == pytest.approx([100e-6, 250e-6], abs=10e-9)
    down, up = toggles
    assert down["above_v"] == pytest.approx(5e-3, rel=1e-3)
    assert down["below_v"] == pytest.approx(2e-3, rel=1e-3)
    assert up["above_v"] == pytest.approx(1e-3, rel=1e-3)
    assert up["below_v"] == pytest.approx(7e-3, rel=1e-3)
    assert down["next_s"] == pytest.approx(250e-6, abs=10e-9)
    assert down["largest_v"] == pytest.approx(5e-3, rel=1e-3)
    assert up["largest_v"] == pytest.approx(7e-3, rel=1e-3)


def test_toggle_directions_follow_range():
    toggles = records.toggle_excursions(*toggle_record(range_high_first=False))
    assert [t["direction"] for t in toggles] == ["up", "down"]


def test_toggle_excursions_fail_on_garbled_records():
    time, vout, range_v = toggle_record()
    with pytest.raises(MeasureError):
        records.toggle_excursions(time, vout[:-1], range_v)
    bad = vout.copy()
    bad[10] = np.inf
    with pytest.raises(MeasureError):
        records.toggle_excursions(time, bad, range_v)
    data = read_wrdata(RECORD_CASES / "flat" / "toggles.dat")
    with pytest.raises(MeasureError, match="never toggles"):
        records.toggle_excursions(data["time"], data["vout"], data["v(range)"])


def test_periodic_residual():
    time = np.linspace(0, 100e-6, 100001)
    ripple = 0.9 + 1e-3 * np.sin(2 * np.pi * 100e3 * time)
    assert records.periodic_residual(time, ripple, 100e-6, 10e-6) < 1e-9

    # a 20 us decay of 1 mV from 80 us changes most over the period from 80 to 90 us
    decay = ripple + 1e-3 * np.exp(-(time - 80e-6) / 20e-6)
    expected = 1e-3 * (1 - np.exp(-10e-6 / 20e-6))
    assert records.periodic_residual(time, decay, 100e-6, 10e-6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        records.periodic_residual(time, ripple, 15e-6, 10e-6)


def test_percentiles_are_ordered_and_need_values():
    spread = records.percentiles([3.0, 1.0, 2.0])
    assert spread["p0"] == 1.0 and spread["p50"] == 2.0 and spread["p100"] == 3.0
    with pytest.raises(MeasureError):
        records.percentiles([])


def test_toggle_times_alternate_and_return_high():
    times, values = records.toggle_times(4, 50e-6, 20e-6, 10e-9)
    assert values == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert times[1:3] == pytest.approx([20e-6, 20.01e-6])
    for count, spacing, edge in ((3, 50e-6, 10e-9), (0, 50e-6, 10e-9), (4, 50e-6, 10e-6)):
        with pytest.raises(records.RecordError):
            records.toggle_times(count, spacing, 20e-6, edge)


# Model surroundings and the load step

def test_surroundings_swap_sources():
    text = records.surroundings(supply=records.RIPPLE_SUPPLY, load="vload load_set 0 dc 1m")
    lines = text.splitlines()
    assert "vsup vs 0 dc {vdd} sin({vdd} 0.01 100000)" in lines
    assert "vload load_set 0 dc 1m" in lines
    assert "vrange vrg 0 {vdd}" in lines
    assert records.DUT in lines
    assert sum(line.startswith("vsup") for line in lines) == 1


def test_load_step_follows_the_transistor_bench():
    load, tran = records.load_step_deck()
    assert load.startswith("vload load_set 0 pwl(")
    assert tran.split()[0] == "tran"
    assert records.pwl_edges("vload load_set 0 pwl(0 0.5m 10u 0.5m 11u 10m 20u 10m 21u 0.5m)") == \
        "1e-05:1.1e-05,2e-05:2.1e-05"
    with pytest.raises(records.RecordError):
        records.pwl_edges("vload load_set 0 pwl(0 0.5m 10u)")


def test_step_figures_fail_on_garbled_or_missing_records(tmp_path):
    with pytest.raises(DataError):
        records.step_figures(RECORD_CASES / "garbled" / "step.dat", "1e-05:1.1e-05")
    with pytest.raises(records.RecordError):
        records.step_figures(tmp_path / "step.dat", "1e-05:1.1e-05")


def run_records(*arguments):
    return subprocess.run([sys.executable, "-m", "abidingrail.records", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_model_card_fails_and_is_recorded(tmp_path):
    result = run_records("toggles", "--card", str(tmp_path / "model.spice"), "--header",
                         str(tmp_path / "header.spice"), "--osdi", str(tmp_path / "model.osdi"),
                         "--corner", "tt", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "no model card" in result.stderr
    recorded = json.loads((tmp_path / "toggles_tt.json").read_text())
    assert recorded["status"] == "failed" and "no model card" in recorded["error"]


def test_garbled_clock_option_fails(tmp_path):
    result = run_records("ripple", "--card", "x", "--header", "x", "--osdi", "x", "--corner", "tt",
                         "--out", str(tmp_path), "--seed", "1", "--clock", "fast")
    assert result.returncode == 1
    assert "clock 'fast'" in result.stderr


def test_garbled_transistor_record_fails(tmp_path):
    result = run_records("step", "--card", "x", "--header", "x", "--osdi", "x", "--corner", "tt",
                         "--out", str(tmp_path), "--transistor", str(RECORD_CASES / "garbled" / "step.dat"))
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_floor_leaves_out_the_line():
    time, v = sines([(100e3, 1e-3)])
    v = v + np.random.default_rng(2).normal(0, 1e-4, v.size)
    frequency, spectrum = records.hann_spectrum(time, v)
    floor = records.floor_dbv(frequency, spectrum, 100e3)
    assert floor < records.dbv(1e-3) - 30
    assert records.floor_dbv(frequency, spectrum, 200e3) == pytest.approx(floor, abs=3)


def test_unregulated_start_fails():
    assert records.regulated_start({"vout": np.array([0.899, 0.9])}) == pytest.approx(0.899)
    for start in (-0.0002, 0.85, 0.95):
        with pytest.raises(records.RecordError, match="not regulated"):
            records.regulated_start({"vout": np.array([start, 0.9])})
