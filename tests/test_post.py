import shutil

import numpy as np
import pytest

LOAD_STEP_TAU = 1e-6
EDGE = 1e-6


def one_pole_psrr_db(f, tau):
    return 10 * np.log10(1 + (2 * np.pi * f * tau) ** 2)


def ramp_settling(step, tau, band):
    error_at_ramp_end = abs(step) * tau / EDGE * (1 - np.exp(-EDGE / tau))
    return tau * np.log(error_at_ramp_end / band)


def copy_point(simulate, folder, name, **params):
    folder.mkdir(exist_ok=True)
    shutil.copy(simulate("dc_point.sp", **params) / "dc_point.dat", folder / f"dc_{name}.dat")


def copy_loop(source, folder, name):
    folder.mkdir(exist_ok=True)
    shutil.copy(source / "lg_v.dat", folder / f"lg_{name}_v.dat")
    shutil.copy(source / "lg_i.dat", folder / f"lg_{name}_i.dat")


def assert_failed(result, figures, message):
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


# PSRR

def psrr_folder(simulate, folder, **params):
    folder.mkdir(exist_ok=True)
    shutil.copy(simulate("rc_lowpass.sp", **params) / "psrr.dat", folder / "psrr.dat")
    copy_point(simulate, folder, "active_10m")
    return folder


def test_psrr_figures(simulate, post, tmp_path):
    folder = psrr_folder(simulate, tmp_path)
    result, figures = post("psrr", folder)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {
        "psrr_10hz_db", "psrr_100khz_db", "psrr_1mhz_db", "vout_dc_active_10m_v", "well_shift_dc_active_10m_v",
        "psrr_lowest_db", "psrr_lowest_hz",
    }
    assert figures["vout_dc_active_10m_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["well_shift_dc_active_10m_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["psrr_10hz_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["psrr_100khz_db"] == pytest.approx(one_pole_psrr_db(1e5, 1e-6), abs=0.02)
    assert figures["psrr_1mhz_db"] == pytest.approx(one_pole_psrr_db(1e6, 1e-6), abs=0.02)


def test_psrr_band_below_0db(simulate, post, tmp_path):
    folder = tmp_path / "peak"
    folder.mkdir()
    shutil.copy(simulate("resonant_peaks.sp", f1="3meg") / "psrr.dat", folder / "psrr.dat")
    copy_point(simulate, folder, "active_10m")
    result, figures = post("psrr", folder)
    assert result.returncode == 0, result.stderr
    assert figures["psrr_1mhz_db"] == pytest.approx(-20 * np.log10(2 / abs(1 + 1j * (1 / 3 - 3)) + 1e-3), abs=0.02)
    assert figures["psrr_lowest_db"] == pytest.approx(-20 * np.log10(2.001), abs=0.01)
    assert figures["psrr_lowest_hz"] == pytest.approx(3e6, rel=0.025)
    assert figures["psrr_below_0db_from_hz"] == pytest.approx(3e6 * 0.457, rel=0.01)
    assert figures["psrr_below_0db_to_hz"] == pytest.approx(3e6 * 2.189, rel=0.01)


def test_psrr_sleep_figure(simulate, post, tmp_path):
    folder = psrr_folder(simulate, tmp_path, c="10n")
    result, figures = post("psrr_sleep", folder)
    assert result.returncode == 0, result.stderr
    assert figures["psrr_10khz_db"] == pytest.approx(one_pole_psrr_db(1e4, 1e-5), abs=0.02)
    assert len(figures) == 3


# VOUT = 1.2 V - rtop * 3 mA: 90 Ohm is 3.3 % high, 86 Ohm 4.7 % high, 111 Ohm 3.7 % low and 120 Ohm 6.7 % low
@pytest.mark.parametrize("rtop, passes", [(90, True), (86, False), (111, True), (120, False)])
@pytest.mark.parametrize("bench", ["psrr", "psrr_sleep"])
def test_psrr_voided_at_a_wrong_operating_point(simulate, post, tmp_path, rtop, passes, bench):
    folder = psrr_folder(simulate, tmp_path)
    copy_point(simulate, folder, "active_10m", rtop=rtop)
    result, figures = post(bench, folder)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["vout_dc_active_10m_v"] == pytest.approx(1.2 - rtop * 3e-3, abs=1e-6)
    else:
        assert_failed(result, figures, "wrong operating point")


def test_psrr_voided_with_bias_good_low(simulate, post, tmp_path):
    folder = psrr_folder(simulate, tmp_path)
    copy_point(simulate, folder, "active_10m", bgood_level=0.5)
    result, figures = post("psrr", folder)
    assert_failed(result, figures, "bias-good is low")


def test_psrr_without_an_operating_point_fails(simulate, post, tmp_path):
    folder = psrr_folder(simulate, tmp_path)
    (folder / "dc_active_10m.dat").unlink()
    result, figures = post("psrr", folder)
    assert_failed(result, figures, "operating point is unchecked")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" i-sweep vout vin well\n 3e-3 0.9 1.2 1.0\n", "no vector 'bgood'"),
        (" i-sweep vout vin well bgood\n 3e-3 0.9 1.2 1.O 1.2\n", "not a number"),
        (" i-sweep vout vin well bgood\n 3e-3 0.9 1.2 1.0 1.2\n 4e-3 0.9 1.2 1.0 1.2\n", "one operating point"),
    ],
)
def test_psrr_bad_operating_point_file_fails(simulate, post, tmp_path, text, message):
    folder = psrr_folder(simulate, tmp_path)
    (folder / "dc_active_10m.dat").write_text(text)
    result, figures = post("psrr", folder)
    assert_failed(result, figures, message)


ROW = " 1.0000000e+03  9.9900000e-01 -6.2800000e-03  1.0000000e+00  0.0000000e+00\n"
HEADER = " frequency      vin            vin            vout           vout\n"


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty"),
        (HEADER + ROW + " 1.0e+05  9.9e-01  x6.2e-03  1.0e+00  0.0e+00\n", "not a number"),
        (HEADER + ROW + " 1.0e+05  9.9e-01 -6.2e-03  1.0e+00\n", "fields"),
        (HEADER + ROW + " 1.0e+05  9.9e-01 -6.2e-03  1.0e+00  nan\n", "NaN"),
    ],
)
def test_psrr_bad_data_fails_without_figures(tmp_path, post, text, message):
    if text is not None:
        (tmp_path / "psrr.dat").write_text(text)
    result, figures = post("psrr", tmp_path)
    assert_failed(result, figures, message)


def test_psrr_truncated_ngspice_file_fails(simulate, post, tmp_path):
    lines = (simulate("rc_lowpass.sp") / "psrr.dat").read_text().splitlines(keepends=True)
    (tmp_path / "psrr.dat").write_text("".join(lines[:-1]) + lines[-1][: len(lines[-1]) // 2])
    result, figures = post("psrr", tmp_path)
    assert_failed(result, figures, "fields")


def test_psrr_needs_complex_vectors(tmp_path, post):
    (tmp_path / "psrr.dat").write_text(" frequency vin vout\n 1 1 1\n 1e7 1 0.1\n")
    result, figures = post("psrr", tmp_path)
    assert_failed(result, figures, "real")


def test_psrr_outside_the_sweep_fails(simulate, post, tmp_path):
    lines = (simulate("rc_lowpass.sp") / "psrr.dat").read_text().splitlines(keepends=True)
    (tmp_path / "psrr.dat").write_text("".join(lines[:60]))
    result, figures = post("psrr", tmp_path)
    assert_failed(result, figures, "outside")


def test_signoff_dir_unset_or_missing(post, tmp_path):
    result, figures = post("psrr", None)
    assert_failed(result, figures, "SIGNOFF_DIR is not set")
    result, figures = post("psrr", tmp_path / "nowhere")
    assert_failed(result, figures, "not a folder")


def test_unknown_bench_fails(post, tmp_path):
    result, figures = post("nobench", tmp_path)
    assert result.returncode != 0
    assert figures == {}


# Loop gain

@pytest.fixture
def loops(simulate, two_pole_margin):
    """Tian probe data of two-pole loops, by second pole, with their analytic margins."""
    runs = {}
    for second_pole, text in ((0.5e6, "0.5meg"), (1e6, "1meg"), (2e6, "2meg"), (3e6, "3meg")):
        runs[text] = (simulate("tian_two_pole.sp", f2=text), two_pole_margin(1000, 1e3, second_pole))
    return runs


@pytest.mark.parametrize("swap", [False, True])
def test_loop_gain_reports_lowest_margin_in_each_range(loops, simulate, post, tmp_path, swap):
    active = ("1meg", "3meg")[::-1] if swap else ("1meg", "3meg")
    sleep = ("2meg", "0.5meg")[::-1] if swap else ("2meg", "0.5meg")
    for point, key in zip(("10ua", "10ma"), active):
        copy_loop(loops[key][0], tmp_path, f"active_{point}")
    for point, key in zip(("10ua", "1ma"), sleep):
        copy_loop(loops[key][0], tmp_path, f"sleep_{point}")
    for name in ("active_10ua", "active_10ma", "sleep_10ua", "sleep_1ma"):
        copy_point(simulate, tmp_path, name)

    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ua,active_10ma,sleep_10ua,sleep_1ma")
    assert result.returncode == 0, result.stderr
    assert len(figures) == 18
    assert figures["vout_dc_sleep_1ma_v"] == pytest.approx(0.9, abs=1e-6)
    for point, key in [*zip(("active_10ua", "active_10ma"), active), *zip(("sleep_10ua", "sleep_1ma"), sleep)]:
        phase, crossover = loops[key][1]
        assert figures[f"pm_{point}_deg"] == pytest.approx(phase, abs=0.2)
        assert figures[f"ugf_{point}_hz"] == pytest.approx(crossover, rel=0.005)
    assert figures["pm_active_min_deg"] == pytest.approx(loops["1meg"][1][0], abs=0.2)
    assert figures["pm_sleep_min_deg"] == pytest.approx(loops["0.5meg"][1][0], abs=0.2)
    assert figures["pm_active_min_deg"] < figures["pm_active_10ua_deg" if swap else "pm_active_10ma_deg"]


def test_loop_gain_fails_without_a_partner_or_a_range(loops, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma")
    assert_failed(result, figures, "no loop-gain point in the sleep range")

    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    (tmp_path / "lg_sleep_1ma_i.dat").unlink()
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "lg_sleep_1ma_v.dat has no lg_sleep_1ma_i.dat partner")

    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    copy_loop(loops["1meg"][0], tmp_path, "idle_1ma")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma,idle_1ma")
    assert_failed(result, figures, "lg_idle_1ma")


def test_loop_gain_checks_the_operating_point_of_every_point(loops, simulate, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    copy_point(simulate, tmp_path, "active_10ma")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "missing ['sleep_1ma']")

    copy_point(simulate, tmp_path, "sleep_1ma", rtop=120)
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "dc_sleep_1ma: VOUT is 0.8400 V")

    copy_point(simulate, tmp_path, "sleep_1ma")
    copy_point(simulate, tmp_path, "sleep_10ua")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "extra ['sleep_10ua']")


def test_loop_gain_fails_on_a_positive_feedback_point(loops, simulate, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    copy_loop(simulate("tian_two_pole.sp", polarity=-1), tmp_path, "sleep_10ua")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma,sleep_10ua")
    assert_failed(result, figures, "positive feedback")


def test_loop_gain_fails_on_unaltered_probe(loops, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    shutil.copy(tmp_path / "lg_sleep_1ma_v.dat", tmp_path / "lg_sleep_1ma_i.dat")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "same run")


def test_loop_gain_fails_on_an_empty_file(loops, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")
    (tmp_path / "lg_active_10ma_i.dat").write_text("")
    result, figures = post("loop_gain", tmp_path, "--expect", "active_10ma,sleep_1ma")
    assert_failed(result, figures, "empty")


@pytest.mark.parametrize("bench", ["ff_loop", "level_loop"])
@pytest.mark.parametrize("names", [("follower", "servo"), ("servo", "follower")])
def test_named_loops_report_lowest_margin(loops, simulate, two_pole_margin, post, tmp_path, bench, names):
    copy_loop(loops["3meg"][0], tmp_path, names[0])
    copy_loop(simulate("tian_drive_side.sp"), tmp_path, names[1])
    load = 1 / (1 / 10e3 + 1 / 20e3)
    loaded_phase, loaded_crossover = two_pole_margin(100 * 1e-3 * load, 1e3, 1e6 * 10e3 / load)

    result, figures = post(bench, tmp_path, "--expect", ",".join(names))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {f"pm_{name}_deg" for name in names} | {f"ugf_{name}_hz" for name in names} | {"pm_min_deg"}
    assert figures[f"pm_{names[0]}_deg"] == pytest.approx(loops["3meg"][1][0], abs=0.2)
    assert figures[f"pm_{names[1]}_deg"] == pytest.approx(loaded_phase, abs=0.2)
    assert figures[f"ugf_{names[1]}_hz"] == pytest.approx(loaded_crossover, rel=0.005)
    assert figures["pm_min_deg"] == pytest.approx(min(loaded_phase, loops["3meg"][1][0]), abs=0.2)


def test_named_loops_fail_without_any_pair(post, tmp_path):
    result, figures = post("ff_loop", tmp_path, "--expect", "active_10m")
    assert_failed(result, figures, "no lg_")


def test_named_loops_reject_a_clashing_name(loops, post, tmp_path):
    copy_loop(loops["1meg"][0], tmp_path, "min")
    result, figures = post("level_loop", tmp_path, "--expect", "min")
    assert_failed(result, figures, "repeat")


@pytest.mark.parametrize("bench", ["ff_loop", "level_loop", "loop_gain"])
def test_loops_must_match_the_expected_names(loops, post, tmp_path, bench):
    copy_loop(loops["1meg"][0], tmp_path, "active_10ma")
    copy_loop(loops["1meg"][0], tmp_path, "sleep_1ma")

    result, figures = post(bench, tmp_path)
    assert_failed(result, figures, "--expect is required")

    result, figures = post(bench, tmp_path, "--expect", "active_10ma,sleep_1ma,sleep_10ua")
    assert_failed(result, figures, "missing ['sleep_10ua']")

    result, figures = post(bench, tmp_path, "--expect", "active_10ma")
    assert_failed(result, figures, "extra ['sleep_1ma']")


# Load step

def load_step_expected(currents):
    """Per-edge excursion (mV) and settling (us) of the 10 Ohm, 100 nF load-step deck."""
    levels = [1.0 - 10 * current for current in currents]
    dv = [abs(levels[1] - levels[0]) * 1e3, abs(levels[2] - levels[1]) * 1e3]
    settle = [
        ramp_settling(levels[1] - levels[0], LOAD_STEP_TAU, 0.01 * levels[1]) * 1e6,
        ramp_settling(levels[2] - levels[1], LOAD_STEP_TAU, 0.01 * levels[2]) * 1e6,
    ]
    return dv, settle


@pytest.mark.parametrize("currents", [(0.5e-3, 10e-3, 5e-3), (0.5e-3, 5.5e-3, 15e-3)])
@pytest.mark.parametrize("edges", ["20u:21u,40u:41u", "40u:41u,20u:21u", "20e-6:21e-6, 40000n:41000n"])
def test_load_step_figures(simulate, post, currents, edges):
    folder = simulate("load_step.sp", ia=currents[0], ib=currents[1], ic=currents[2])
    dv, settle = load_step_expected(currents)

    result, figures = post("load_step", folder, "--edges", edges)
    assert result.returncode == 0, result.stderr
    assert figures["dv_edge1_mv"] == pytest.approx(dv[0], rel=0.003)
    assert figures["dv_edge2_mv"] == pytest.approx(dv[1], rel=0.003)
    assert figures["settle_edge1_us"] == pytest.approx(settle[0], rel=0.005)
    assert figures["settle_edge2_us"] == pytest.approx(settle[1], rel=0.005)
    assert figures["dv_max_mv"] == pytest.approx(95, rel=0.003)
    assert figures["settle_max_us"] == pytest.approx(max(settle), rel=0.005)


def test_load_step_edge_with_start_and_end_swapped_fails(simulate, post):
    result, figures = post("load_step", simulate("load_step.sp"), "--edges", "21u:20u,40u:41u")
    assert_failed(result, figures, "ends before it starts")


def test_load_step_settling_is_taken_from_the_edge_end(simulate, post):
    # Giving each edge as a point at its start adds the 1 us ramp to the settling time.
    folder = simulate("load_step.sp")
    _, settle = load_step_expected((0.5e-3, 10e-3, 5e-3))
    result, figures = post("load_step", folder, "--edges", "20u:20.001u,40u:40.001u")
    assert result.returncode == 0, result.stderr
    assert figures["settle_edge1_us"] > settle[0] + 0.5


@pytest.mark.parametrize(
    "edges, message",
    [
        ("20u:41u,40u:42u", "overlap"),
        ("0.5u:1u", "before it"),
        ("20u:21u,40u:60u", "no time to settle"),
        ("20u:21u,40x:41u", "not a number"),
        ("20u-21u", "not start:end"),
        ("", "required"),
    ],
)
def test_load_step_bad_edges_fail(simulate, post, edges, message):
    result, figures = post("load_step", simulate("load_step.sp"), "--edges", edges)
    assert_failed(result, figures, message)


def test_load_step_needs_edges_option(simulate, post):
    result, figures = post("load_step", simulate("load_step.sp"))
    assert result.returncode != 0
    assert figures == {}


def test_load_step_unsettled_record_fails(simulate, post, tmp_path):
    # A record cut 0.5 us after the edge ends leaves it unsettled.
    lines = (simulate("load_step.sp") / "step.dat").read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 21.5e-6]
    (tmp_path / "step.dat").write_text(lines[0] + "".join(kept))
    result, figures = post("load_step", tmp_path, "--edges", "20u:21u")
    assert_failed(result, figures, "too late to trust the final value")


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty"),
        (" time vout\n 0 0.995\n 1e-6 0.995\n 2e-6 0.99 0.1\n", "fields"),
        (" time vout\n 0 0.995\n 1e-6 O.995\n", "not a number"),
        (" time vout\n 0 0.995\n 1e-6 0.995\n 1e-6 0.995\n", "does not increase"),
        (" vout\n 0.995\n", "no scale"),
    ],
)
def test_load_step_bad_data_fails(tmp_path, post, text, message):
    if text is not None:
        (tmp_path / "step.dat").write_text(text)
    result, figures = post("load_step", tmp_path, "--edges", "20u:21u")
    assert_failed(result, figures, message)


# Supply step

SUPPLY_EDGES = "20u:21u,120u:121u,220u:221u,320u:321u"
SUPPLY_TAU = 10e-6
SUPPLY_VOUT_TAU = 2e-6


def high_pass_peak(step, tau):
    """Peak of a one-pole high pass driven by a ramp of height step over one edge."""
    return abs(step) * tau / EDGE * (1 - np.exp(-EDGE / tau))


def supply_step_expected(step, gain, band):
    """Figures of one step of the high-pass supply-step deck (drop = 0.2 V - gain * VIN high-passed)."""
    excursion = gain * high_pass_peak(step, SUPPLY_TAU)
    return {
        "well_excursion": excursion,
        "well_below_source_v": 0.2 + (excursion if step < 0 else 0),
        "ff_headroom_v": 0.2 - (excursion if step > 0 else 0),
        "vout_excursion_mv": 0.5 * high_pass_peak(step, SUPPLY_VOUT_TAU) * 1e3,
        "well_recovery_us": SUPPLY_TAU * np.log(excursion / band) * 1e6,
    }


def supply_step_post(post, folder, band="5m", expect="up20,down20,up50,down50", edges=SUPPLY_EDGES):
    return post("supply_step", folder, "--edges", edges, "--band", band, "--expect", expect)


def step_label(step):
    return f"{'up' if step > 0 else 'down'}{round(abs(step) * 1e3)}"


@pytest.mark.parametrize(
    "steps",
    [(20e-3, -20e-3, 50e-3, -50e-3), (-50e-3, 50e-3, -20e-3, 20e-3), (-20e-3, 20e-3, -50e-3, 50e-3)],
)
@pytest.mark.parametrize("gain, band", [(4, 5e-3), (8, 5e-3), (4, 2.5e-3)])
def test_supply_step_figures(simulate, post, steps, gain, band):
    params = {f"d{index + 1}": step for index, step in enumerate(steps)}
    folder = simulate("supply_step.sp", gain=gain, **params)

    result, figures = supply_step_post(post, folder, band=f"{band * 1e3:g}m")
    assert result.returncode == 0, result.stderr
    assert len(figures) == 25
    by_step = {}
    for step in steps:
        label = step_label(step)
        by_step[label] = supply_step_expected(step, gain, band)
        for name, value in by_step[label].items():
            tolerance = 0.1 if name == "well_recovery_us" else 1e-3
            assert figures[f"{name}_{label}"] == pytest.approx(value, rel=0.003, abs=tolerance * 1e-2), name

    assert figures["well_excursion_max"] == pytest.approx(gain * high_pass_peak(50e-3, SUPPLY_TAU), rel=0.003)
    assert figures["well_below_source_max_v"] == pytest.approx(by_step["down50"]["well_below_source_v"], rel=0.003)
    assert figures["ff_headroom_min_v"] == pytest.approx(by_step["up50"]["ff_headroom_v"], rel=0.003, abs=1e-5)
    assert figures["vout_excursion_max_mv"] == pytest.approx(by_step["up50"]["vout_excursion_mv"], rel=0.003)
    assert figures["well_recovery_max_us"] == pytest.approx(by_step["up50"]["well_recovery_us"], abs=0.1)
    assert figures["well_recovery_max_us"] > figures["well_recovery_us_down20"] + 5


def test_supply_step_signs_follow_the_well(simulate, post):
    # a well that moves with the supply's steps instead of against them swaps headroom and forward bias
    folder = simulate("supply_step.sp", gain=-4)
    result, figures = supply_step_post(post, folder)
    assert result.returncode == 0, result.stderr
    excursion = 4 * high_pass_peak(50e-3, SUPPLY_TAU)
    assert figures["well_below_source_v_up50"] == pytest.approx(0.2 + excursion, rel=0.003)
    assert figures["ff_headroom_v_down50"] == pytest.approx(0.2 - excursion, rel=0.003, abs=1e-5)
    assert figures["well_below_source_v_down50"] == pytest.approx(0.2, abs=1e-4)


def test_supply_step_recovery_is_taken_from_the_edge_end(simulate, post):
    # Giving each edge as a point at its start adds the 1 us ramp to every recovery.
    folder = simulate("supply_step.sp")
    result, figures = supply_step_post(post, folder)
    assert result.returncode == 0, result.stderr
    result, early = supply_step_post(post, folder, edges="20u:20.001u,120u:120.001u,220u:220.001u,320u:320.001u")
    assert result.returncode == 0, result.stderr
    for label in ("up20", "down20", "up50", "down50"):
        assert early[f"well_recovery_us_{label}"] - figures[f"well_recovery_us_{label}"] == pytest.approx(1, abs=0.01)
        assert early[f"well_excursion_{label}"] == pytest.approx(figures[f"well_excursion_{label}"], rel=1e-3)


def test_supply_step_labels_come_from_the_record(simulate, post):
    folder = simulate("supply_step.sp", d1="30m", d2="-30m")
    result, figures = supply_step_post(post, folder)
    assert_failed(result, figures, "steps are up30, down30, up50, down50")

    result, figures = supply_step_post(post, folder, expect="up30,down30,up50,down50")
    assert result.returncode == 0, result.stderr
    assert figures["well_excursion_up30"] == pytest.approx(4 * high_pass_peak(30e-3, SUPPLY_TAU), rel=0.003)


def test_supply_step_edge_without_a_step_fails(simulate, post):
    folder = simulate("supply_step.sp")
    result, figures = supply_step_post(post, folder, edges="20u:21u,120u:121u,170u:171u,220u:221u,320u:321u")
    assert_failed(result, figures, "not a step")


def test_supply_step_slow_recovery_fails_that_figure(simulate, post, tmp_path):
    # tau = 30 us takes about 110 us to recover from a 50 mV step, longer than each 99 us hold
    folder = simulate("supply_step.sp", tau="30u")
    result, figures = supply_step_post(post, folder)
    assert result.returncode != 0
    assert "well_recovery_us_up50: the well does not recover" in result.stderr
    assert "well_recovery_max_us: not every step recovered" in result.stderr
    assert not any(name.startswith("well_recovery") for name in figures)
    assert figures["well_excursion_up50"] == pytest.approx(4 * high_pass_peak(50e-3, 30e-6), rel=0.003)
    assert len(figures) == 20

    # the last hold cut 10 us after its edge: every figure but that recovery is measured
    lines = (simulate("supply_step.sp") / "supply.dat").read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 331e-6]
    (tmp_path / "supply.dat").write_text(lines[0] + "".join(kept))
    result, figures = supply_step_post(post, tmp_path)
    assert result.returncode != 0
    assert "well_recovery_us_down50: the well does not recover" in result.stderr
    assert "well_recovery_us_up50" not in result.stderr
    assert set(name for name in figures if name.startswith("well_recovery")) == {
        "well_recovery_us_up20", "well_recovery_us_down20", "well_recovery_us_up50"
    }
    assert len(figures) == 23


@pytest.mark.parametrize(
    "options, message",
    [
        (("--edges", SUPPLY_EDGES, "--band", "0", "--expect", "up20"), "band must be positive"),
        (("--edges", SUPPLY_EDGES, "--band", "5x", "--expect", "up20"), "not a number"),
        (("--edges", SUPPLY_EDGES, "--band", "5m", "--expect", ""), "--expect is required"),
        (("--edges", "21u:20u", "--band", "5m", "--expect", "up20"), "ends before it starts"),
        (("--edges", "0.5u:1u", "--band", "5m", "--expect", "up20"), "before it"),
        (("--edges", SUPPLY_EDGES),  "required"),
    ],
)
def test_supply_step_bad_options_fail(simulate, post, options, message):
    result, figures = post("supply_step", simulate("supply_step.sp"), *options)
    assert_failed(result, figures, message)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty"),
        (" time vin vout\n 0 1.2 0.9\n 1e-6 1.2 0.9\n", "no vector 'well'"),
        (" time vin vout well\n 0 1.2 0.9 1.0\n 1e-6 1.2 0.9 1,0\n", "not a number"),
        (" time vin vout well\n 0 1.2 0.9 1.0\n 1e-6 1.2 0.9\n", "fields"),
        (" time vin vin vout well\n 0 1.2 0 0.9 1.0\n 1e-6 1.2 0 0.9 1.0\n", "complex"),
    ],
)
def test_supply_step_bad_data_fails(tmp_path, post, text, message):
    if text is not None:
        (tmp_path / "supply.dat").write_text(text)
    result, figures = supply_step_post(post, tmp_path)
    assert_failed(result, figures, message)
