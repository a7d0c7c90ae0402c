import numpy as np
import pytest

from abidingrail.measure import (
    Margin,
    amplified_band,
    MeasureError,
    extremes,
    loop_gain_tian,
    loop_gain_voltage,
    mean_level,
    phase_margin_deg,
    psrr_db,
    recovery_time,
    settling_time,
    step_excursion,
)
from abidingrail.wrdata import DataError, read_wrdata


def one_pole_psrr_db(f, tau):
    return 10 * np.log10(1 + (2 * np.pi * f * tau) ** 2)


def tian_loop_gain(folder):
    voltage_run = read_wrdata(folder / "lg_v.dat")
    current_run = read_wrdata(folder / "lg_i.dat")
    loop_gain = loop_gain_tian(voltage_run["vx"], voltage_run["iv"], current_run["vx"], current_run["iv"])
    return voltage_run["frequency"], loop_gain


def ramp_settling(step, ramp, tau, band):
    """Settling of a one-pole response, from the end of a ramp input of height step."""
    error_at_ramp_end = abs(step) * tau / ramp * (1 - np.exp(-ramp / tau))
    return tau * np.log(error_at_ramp_end / band)


# wrdata reader

HEADER = " frequency      vin            vin            vout           vout\n"
ROW = " 1.0000000e+03  9.9900000e-01 -6.2800000e-03  1.0000000e+00  0.0000000e+00\n"
ROW_2 = " 2.0000000e+03  9.9600000e-01 -1.2500000e-02  1.0000000e+00  0.0000000e+00\n"


def write(folder, text):
    path = folder / "psrr.dat"
    path.write_text(text)
    return path


def test_wrdata_reads_real_and_complex(tmp_path):
    data = read_wrdata(write(tmp_path, " time  vout\n 0 0.9\n 1e-9 0.91\n"))
    assert list(data) == ["time", "vout"]
    assert data["vout"].dtype == float

    data = read_wrdata(write(tmp_path, HEADER + ROW + ROW_2))
    assert list(data) == ["frequency", "vin", "vout"]
    assert data["vin"][0] == pytest.approx(0.999 - 0.00628j)
    assert np.iscomplexobj(data["vout"])


def test_wrdata_reads_a_dc_sweep(tmp_path):
    data = read_wrdata(write(tmp_path, " i-sweep  vout\n 5e-4 0.899\n 1e-3 0.898\n"))
    assert list(data) == ["i-sweep", "vout"]
    assert data["i-sweep"][1] == pytest.approx(1e-3)

    with pytest.raises(DataError, match="does not increase"):
        read_wrdata(write(tmp_path, " i-sweep  vout\n 1e-3 0.898\n 5e-4 0.899\n"))


def test_wrdata_reads_a_sweep_run_downwards(tmp_path):
    data = read_wrdata(write(tmp_path, " v-sweep  vout\n 1e-2 0.897\n 5e-4 0.899\n"), falling=True)
    assert data["v-sweep"][0] == pytest.approx(1e-2)
    assert data["vout"][1] == pytest.approx(0.899)

    with pytest.raises(DataError, match="does not decrease"):
        read_wrdata(write(tmp_path, " v-sweep  vout\n 5e-4 0.899\n 1e-2 0.897\n"), falling=True)


def test_wrdata_reads_ngspice_output(simulate):
    data = read_wrdata(simulate("rc_lowpass.sp") / "psrr.dat")
    assert data["frequency"][0] == pytest.approx(3.0)
    assert np.abs(data["vin"]) == pytest.approx(np.ones(len(data["frequency"])))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (HEADER, "no data"),
        (" vin vin vout vout\n 1 0 1 0\n", "no scale"),
        (" 1.0 2.0\n 1.0 2.0\n", "no scale"),
        (" frequency\n 1\n", "no vector"),
        (" frequency vin vin frequency vout vout\n" + " 1 1 0 1 1 0\n", "wr_singlescale"),
        (HEADER + ROW + " 2.0000000e+03  9.9600000e-01 -1.2500000e-02  1.0000000e+00\n", "fields"),
        (HEADER + ROW + " 2.0000000e+03  9.96e-01 -1.25e-02  1.0e+00  0.0e+00 5\n", "fields"),
        (HEADER + ROW + " 2.0000000e+03  9.96e-01 -1.25e-02  ERROR  0.0e+00\n", "not a number"),
        (HEADER + ROW + HEADER + ROW_2, "not a number"),
        (HEADER + ROW + " 2.0e+03  nan -1.25e-02  1.0e+00  0.0e+00\n", "NaN"),
        (HEADER + ROW_2 + ROW, "does not increase"),
        (HEADER + ROW + ROW, "does not increase"),
    ],
)
def test_wrdata_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, text))


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_wrdata(tmp_path / "psrr.dat")
    assert issubclass(DataError, ValueError)


# PSRR

@pytest.mark.parametrize(
    "resistance, capacitance, tau, frequencies",
    [("1k", "1n", 1e-6, (100e3, 1e6, 3e6)), ("1k", "10u", 1e-2, (10.0, 30.0, 100.0))],
)
def test_psrr_of_rc_low_pass(simulate, resistance, capacitance, tau, frequencies):
    data = read_wrdata(simulate("rc_lowpass.sp", r=resistance, c=capacitance) / "psrr.dat")
    for f in frequencies:
        measured = psrr_db(data["frequency"], data["vin"], data["vout"], f)
        assert measured == pytest.approx(one_pole_psrr_db(f, tau), abs=0.02)
        swapped = psrr_db(data["frequency"], data["vout"], data["vin"], f)
        assert swapped == pytest.approx(-measured, abs=1e-9)


def test_psrr_is_flat_well_below_the_pole(simulate):
    data = read_wrdata(simulate("rc_lowpass.sp") / "psrr.dat")
    assert psrr_db(data["frequency"], data["vin"], data["vout"], 10.0) == pytest.approx(0.0, abs=1e-4)


def test_psrr_interpolates_in_log_frequency():
    frequency = np.array([10.0, 1000.0])
    vout = np.array([1.0, 0.01])
    assert psrr_db(frequency, np.ones(2), vout, 100.0) == pytest.approx(20.0)
    assert psrr_db(frequency, np.ones(2), vout, 10.0) == pytest.approx(0.0)
    assert psrr_db(frequency, np.ones(2), vout, 1000.0) == pytest.approx(40.0)


def test_psrr_fails_outside_the_data_or_on_zero_output():
    frequency = np.array([10.0, 100.0, 1000.0])
    with pytest.raises(MeasureError, match="outside"):
        psrr_db(frequency, np.ones(3), np.ones(3), 5.0)
    with pytest.raises(MeasureError, match="outside"):
        psrr_db(frequency, np.ones(3), np.ones(3), 2000.0)
    with pytest.raises(MeasureError, match="zero"):
        psrr_db(frequency, np.ones(3), np.array([1.0, 0.0, 1.0]), 50.0)


# Loop gain and phase margin

def test_tian_two_pole_margin(simulate, two_pole_margin):
    frequency, loop_gain = tian_loop_gain(simulate("tian_two_pole.sp"))
    assert loop_gain[0].real == pytest.approx(1000, rel=1e-3)

    margin = phase_margin_deg(frequency, loop_gain)
    expected_phase, expected_crossover = two_pole_margin(1000, 1e3, 1e6)
    assert isinstance(margin, Margin)
    assert margin.phase_deg == pytest.approx(expected_phase, abs=0.2)
    assert margin.crossover_hz == pytest.approx(expected_crossover, rel=0.005)


def test_tian_higher_second_pole_gives_more_margin(simulate, two_pole_margin):
    frequency, loop_gain = tian_loop_gain(simulate("tian_two_pole.sp", f2="3meg"))
    margin = phase_margin_deg(frequency, loop_gain)
    expected_phase, expected_crossover = two_pole_margin(1000, 1e3, 3e6)
    assert margin.phase_deg == pytest.approx(expected_phase, abs=0.2)
    assert margin.crossover_hz == pytest.approx(expected_crossover, rel=0.005)


def test_tian_probe_turned_round_on_a_loaded_gate(simulate, two_pole_margin):
    # The gate's 20 kOhm load sits in parallel with R2, which moves the second pole to 1.5 MHz.
    frequency, loop_gain = tian_loop_gain(simulate("tian_drive_side.sp"))
    load = 1 / (1 / 10e3 + 1 / 20e3)
    margin = phase_margin_deg(frequency, loop_gain)
    expected_phase, expected_crossover = two_pole_margin(100 * 1e-3 * load, 1e3, 1e6 * 10e3 / load)
    assert margin.phase_deg == pytest.approx(expected_phase, abs=0.2)
    assert margin.crossover_hz == pytest.approx(expected_crossover, rel=0.005)


def test_voltage_injection_at_a_gate_matches_tian(simulate):
    folder = simulate("tian_two_pole.sp")
    injection = read_wrdata(folder / "inject.dat")
    frequency, tian = tian_loop_gain(folder)
    voltage = loop_gain_voltage(injection["vdrive"], injection["vx"])
    assert np.allclose(voltage, tian, rtol=1e-4, atol=1e-4)
    assert phase_margin_deg(frequency, voltage).phase_deg == pytest.approx(
        phase_margin_deg(frequency, tian).phase_deg, abs=0.01
    )


def test_positive_feedback_loop_fails(simulate):
    frequency, loop_gain = tian_loop_gain(simulate("tian_two_pole.sp", polarity=-1))
    assert loop_gain[0].real < 0
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin_deg(frequency, loop_gain)


def test_loop_that_never_crosses_unity_fails(simulate):
    frequency, loop_gain = tian_loop_gain(simulate("tian_two_pole.sp", gm1="5u"))
    assert abs(loop_gain[0]) == pytest.approx(5, rel=1e-3)
    frequency = frequency[frequency < 1e3]
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin_deg(frequency, loop_gain[: len(frequency)])

    frequency, loop_gain = tian_loop_gain(simulate("tian_two_pole.sp", gm1="0.5u"))
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin_deg(frequency, loop_gain)


def test_margin_of_three_pole_loop_against_formula():
    frequency = np.logspace(0, 9, 181)
    poles = (10.0, 1e5, 3e5)
    loop_gain = 1e5 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    margin = phase_margin_deg(frequency, loop_gain)

    crossover = margin.crossover_hz
    magnitude = 1e5 / np.prod([abs(1 + 1j * crossover / pole) for pole in poles])
    phase = 180 - sum(np.degrees(np.arctan(crossover / pole)) for pole in poles)
    assert magnitude == pytest.approx(1, abs=0.01)
    assert margin.phase_deg == pytest.approx(phase, abs=0.2)
    assert margin.phase_deg < 0


def test_margin_uses_first_falling_crossing():
    # |T| falls through 1 near 100 Hz, rises above 1 again past 3 kHz and falls again near 40 kHz
    frequency = np.logspace(0, 7, 141)
    loop_gain = 10 / (1 + 1j * frequency / 10) * ((1 + 1j * frequency / 500) / (1 + 1j * frequency / 1e4)) ** 2
    assert np.abs(loop_gain[(frequency > 5e3) & (frequency < 2e4)]).min() > 1

    margin = phase_margin_deg(frequency, loop_gain)
    assert 90 < margin.crossover_hz < 120
    magnitude = abs(10 / (1 + 1j * margin.crossover_hz / 10) * ((1 + 1j * margin.crossover_hz / 500) / (1 + 1j * margin.crossover_hz / 1e4)) ** 2)
    assert magnitude == pytest.approx(1, abs=0.01)


# Settling and excursion

@pytest.mark.parametrize("start, end", [(0.1, 1.0), (1.0, 0.1)])
def test_settling_of_rc_step(simulate, start, end):
    data = read_wrdata(simulate("rc_step.sp", v0=start, v1=end) / "step.dat")
    band = 0.01 * abs(end - start)
    measured = settling_time(data["time"], data["vout"], 10.001e-6, end, band)
    assert measured == pytest.approx(ramp_settling(end - start, 1e-9, 1e-6, band), rel=0.002)
    assert measured == pytest.approx(1e-6 * np.log(1 / 0.01), rel=0.002)


def test_settling_counts_the_last_entry_into_the_band(simulate):
    data = read_wrdata(simulate("settle_late.sp") / "step.dat")
    time, vout = data["time"], data["vout"]
    first_entry = time[np.nonzero((time > 10e-6) & (np.abs(vout - 1) <= 0.01))[0][0]] - 10.001e-6
    assert first_entry < 0.5e-6

    measured = settling_time(time, vout, 10.001e-6, 1.0, 0.01)
    assert measured == pytest.approx(10e-6 * np.log(0.05 / 0.01), rel=0.002)


def test_settling_fails_when_never_settled_or_out_of_record(simulate):
    data = read_wrdata(simulate("rc_step.sp") / "step.dat")
    time, vout = data["time"], data["vout"]
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(time[time < 12e-6], vout[time < 12e-6], 10.001e-6, 1.0, 0.009)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(time, vout, 10.001e-6, 1.2, 0.009)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(time, vout, 50e-6, 1.0, 0.009)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(time, vout, -1e-6, 1.0, 0.009)
    with pytest.raises(MeasureError, match="band"):
        settling_time(time, vout, 10e-6, 1.0, 0.0)


def test_settling_already_inside_band_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert settling_time(time, np.full(11, 0.9), 0.25e-6, 0.9, 0.009) == 0.0


def test_excursion_of_load_steps(simulate):
    data = read_wrdata(simulate("load_step.sp") / "step.dat")
    time, vout = data["time"], data["vout"]
    first = step_excursion(time, vout, 20e-6, 40e-6, 0.995)
    second = step_excursion(time, vout, 40e-6, 60e-6, 0.900)
    assert first == pytest.approx(0.095, rel=0.002)
    assert second == pytest.approx(0.050, rel=0.002)

    # a window that ends inside the first edge sees only part of the dip
    assert step_excursion(time, vout, 20e-6, 20.5e-6, 0.995) < 0.02
    with pytest.raises(MeasureError, match="not inside"):
        step_excursion(time, vout, 40e-6, 20e-6, 0.995)
    with pytest.raises(MeasureError, match="not inside"):
        step_excursion(time, vout, 50e-6, 70e-6, 0.995)


# Levels and recovery

def test_mean_level_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 1.0, 2.0, 3.0])
    assert mean_level(time, ramp, 0.0, 3.0) == pytest.approx(1.5)
    assert mean_level(time, ramp, 0.5, 1.5) == pytest.approx(1.0)
    assert mean_level(time, 2 * ramp, 0.5, 1.5) == pytest.approx(2.0)
    assert mean_level(time, -ramp, 2.0, 3.0) == pytest.approx(-2.5)

    # a quarter of the window at 1, the rest at 0
    step = np.array([0.0, 0.0, 1.0, 1.0])
    time = np.array([0.0, 3.0, 3.0 + 1e-9, 4.0])
    assert mean_level(time, step, 0.0, 4.0) == pytest.approx(0.25, abs=1e-9)


def test_mean_level_fails_outside_the_record():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not inside"):
        mean_level(time, time, 1.0, 3.0)
    with pytest.raises(MeasureError, match="not inside"):
        mean_level(time, time, 1.5, 0.5)
    with pytest.raises(MeasureError, match="points"):
        mean_level(time, time[:2], 0.0, 1.0)
    with pytest.raises(MeasureError, match="NaN"):
        mean_level(time, np.array([0.0, np.nan, 1.0]), 0.0, 1.0)


def test_extremes_of_load_steps(simulate):
    data = read_wrdata(simulate("load_step.sp") / "step.dat")
    time, vout = data["time"], data["vout"]
    low, high = extremes(time, vout, 20e-6, 40e-6)
    assert low == pytest.approx(0.900, abs=2e-4)
    assert high == pytest.approx(0.995, abs=1e-6)
    low, high = extremes(time, vout, 40e-6, 60e-6)
    assert low == pytest.approx(0.900, abs=2e-4)
    assert high == pytest.approx(0.950, abs=2e-4)

    # window ends are interpolated, so a window inside the first ramp sees only part of it
    low, high = extremes(time, vout, 20e-6, 20.5e-6)
    assert 0.98 < low < 0.99
    with pytest.raises(MeasureError, match="not inside"):
        extremes(time, vout, 50e-6, 70e-6)


@pytest.mark.parametrize("start, end", [(0.1, 1.0), (1.0, 0.1)])
def test_recovery_of_rc_step(simulate, start, end):
    data = read_wrdata(simulate("rc_step.sp", v0=start, v1=end) / "step.dat")
    time, vout = data["time"], data["vout"]
    band = 0.01 * abs(end - start)
    measured = recovery_time(time, vout, 10.001e-6, 40e-6, band)
    assert measured == pytest.approx(1e-6 * np.log(1 / 0.01), rel=0.002)

    # half the band takes exactly one time constant times ln 2 longer
    halved = recovery_time(time, vout, 10.001e-6, 40e-6, band / 2)
    assert halved - measured == pytest.approx(1e-6 * np.log(2), rel=0.005)


def test_recovery_is_taken_from_the_given_start(simulate):
    data = read_wrdata(simulate("rc_step.sp") / "step.dat")
    time, vout = data["time"], data["vout"]
    early = recovery_time(time, vout, 5e-6, 40e-6, 0.009)
    late = recovery_time(time, vout, 10.001e-6, 40e-6, 0.009)
    assert early - late == pytest.approx(5.001e-6, rel=1e-3)


def test_recovery_fails_when_never_recovered_or_too_late(simulate):
    data = read_wrdata(simulate("rc_step.sp") / "step.dat")
    time, vout = data["time"], data["vout"]

    # the record stops 1.5 time constants after the step, before the 1 % band
    kept = time < 11.5e-6
    with pytest.raises(MeasureError, match="not settled"):
        recovery_time(time[kept], vout[kept], 10.001e-6, time[kept][-1], 0.009)

    # 4.6 us into a 6 us window leaves too short a settled stretch
    with pytest.raises(MeasureError, match="too late"):
        recovery_time(time, vout, 10.001e-6, 16e-6, 0.009)
    assert recovery_time(time, vout, 10.001e-6, 20e-6, 0.009) == pytest.approx(4.605e-6, rel=0.002)

    with pytest.raises(MeasureError, match="not inside"):
        recovery_time(time, vout, 10e-6, 50e-6, 0.009)
    with pytest.raises(MeasureError, match="band"):
        recovery_time(time, vout, 10e-6, 40e-6, 0.0)
    with pytest.raises(MeasureError, match="tail"):
        recovery_time(time, vout, 10e-6, 40e-6, 0.009, tail=0.5)


# Band where the rejection is below 0 dB

def band_edges(f0, gain, q):
    """Edges of |gain / (1 + jQ(x - 1/x))| > 1 for a series RLC band-pass."""
    a = np.sqrt(gain**2 - 1) / q
    root = np.sqrt(a**2 + 4)
    return f0 * (root - a) / 2, f0 * (root + a) / 2


def amplified(simulate, **params):
    data = read_wrdata(simulate("resonant_peaks.sp", **params) / "psrr.dat")
    return amplified_band(data["frequency"], data["vin"], data["vout"])


def test_amplified_band_of_one_peak(simulate):
    band = amplified(simulate)
    low, high = band_edges(1e5, 2.0, 1.0)
    assert band.lowest_db == pytest.approx(-20 * np.log10(2.001), abs=0.01)
    assert band.lowest_hz == pytest.approx(1e5, rel=0.025)
    assert band.from_hz == pytest.approx(low, rel=0.01)
    assert band.to_hz == pytest.approx(high, rel=0.01)
    assert low == pytest.approx(45.7e3, rel=0.01) and high == pytest.approx(218.9e3, rel=0.01)


@pytest.mark.parametrize("deeper", [1, 2])
def test_amplified_band_follows_the_deeper_peak(simulate, deeper):
    gains = {"g1": 1.5, "g2": 1.5}
    gains[f"g{deeper}"] = 3.0
    band = amplified(simulate, q1=5, q2=5, **gains)
    f0 = 1e5 if deeper == 1 else 1e7
    low, high = band_edges(f0, 3.0, 5.0)
    assert band.lowest_db == pytest.approx(-20 * np.log10(3.0), abs=0.05)
    assert band.lowest_hz == pytest.approx(f0, rel=0.025)
    assert band.from_hz == pytest.approx(low, rel=0.01)
    assert band.to_hz == pytest.approx(high, rel=0.01)


def test_amplified_band_open_at_the_record_end(simulate):
    band = amplified(simulate, f1="30meg", q1=0.5)
    assert band.to_hz is None
    assert band.from_hz is not None and band.from_hz < 30e6


def test_no_amplified_band_for_a_low_pass(simulate):
    data = read_wrdata(simulate("rc_lowpass.sp") / "psrr.dat")
    band = amplified_band(data["frequency"], data["vin"], data["vout"])
    assert band.from_hz is None and band.to_hz is None
    assert band.lowest_db == pytest.approx(0.0, abs=1e-4)


def test_amplified_band_rejects_bad_records():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError):
        amplified_band(frequency, np.ones(3), np.array([1.0, 0.0, 1.0]))
    with pytest.raises(MeasureError):
        amplified_band(frequency, np.ones(2), np.ones(3))
    with pytest.raises(MeasureError):
        amplified_band(frequency[::-1], np.ones(3), np.ones(3))
