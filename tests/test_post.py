import filecmp
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from purcal import measure, post
from purcal.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "post"

# the models that the cases were written from
_spec = importlib.util.spec_from_file_location("post_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)
two_pole, loop_model, steps_with, write_wrdata = (
    cases.two_pole, cases.loop_model, cases.steps_with, cases.write_wrdata)
LOOP, CM, LP_LOOP, LP_CM = cases.LOOP, cases.CM, cases.LP_LOOP, cases.LP_CM


def exact_margin(loop_gain, low, high):
    """Crossover by bisection in log frequency, and 180 degrees plus the phase there."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = np.sqrt(low * high)
    return 180.0 + np.degrees(np.angle(loop_gain(crossover))), crossover


def figures(capsys, bench, folder):
    post.BENCHES[bench](folder)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


# differential loop

def test_loop_margins_in_ota_order(capsys):
    printed = figures(capsys, "loop", CASES / "loop")
    expected = [exact_margin(loop_model(*LOOP[ota]), 10e6, 2e9) for ota in post.OTAS]
    assert printed["pm_deg"] == pytest.approx([margin for margin, _ in expected], abs=0.3)
    assert printed["crossover_hz"] == pytest.approx([hz for _, hz in expected], rel=0.01)
    for ota, (margin, crossover) in zip(post.OTAS, expected):
        assert printed[f"{ota}_pm_deg"] == pytest.approx([margin], abs=0.3)
        assert printed[f"{ota}_crossover_hz"] == pytest.approx([crossover], rel=0.01)
    # the cases differ enough that a swapped file or a factor of 2 shows
    margins = [margin for margin, _ in expected]
    assert min(np.diff(sorted(margins))) > 3


def test_low_power_loop_margins_apart_from_full_power(capsys):
    printed = figures(capsys, "loop", CASES / "loop")
    expected = [exact_margin(loop_model(*LP_LOOP[ota]), 10e6, 2e9) for ota in post.OTAS]
    assert printed["lp_pm_deg"] == pytest.approx([margin for margin, _ in expected], abs=0.3)
    assert printed["lp_crossover_hz"] == pytest.approx([hz for _, hz in expected], rel=0.01)
    for ota, (margin, crossover) in zip(post.OTAS, expected):
        assert printed[f"{ota}_lp_pm_deg"] == pytest.approx([margin], abs=0.3)
        assert printed[f"{ota}_lp_crossover_hz"] == pytest.approx([crossover], rel=0.01)
    # the full-power figures keep their own names
    assert len(printed["pm_deg"]) == 4
    margins = [margin for margin, _ in expected]
    assert min(np.diff(sorted(margins))) > 3
    full = [exact_margin(loop_model(*LOOP[ota]), 10e6, 2e9)[0] for ota in post.OTAS]
    assert min(abs(a - b) for a, b in zip(margins, full)) > 3


def test_loop_run_of_one_mode_prints_that_mode_alone(tmp_path, capsys):
    for mode, other in (("", "lp_"), ("lp_", "")):
        folder = tmp_path / f"only_{mode or 'full'}"
        shutil.copytree(CASES / "loop", folder)
        for path in folder.glob(f"{other}loop_b*.txt"):
            path.unlink()
        printed = figures(capsys, "loop", folder)
        assert len(printed[f"{mode}pm_deg"]) == 4
        assert f"{other}pm_deg" not in printed


def test_loop_without_files_ends_the_run(tmp_path):
    with pytest.raises(SystemExit) as ended:
        post.main(["loop", str(tmp_path)])
    assert "no loop_*.txt or lp_loop_*.txt" in str(ended.value.code)


def test_loop_needs_the_low_power_files(tmp_path):
    shutil.copytree(CASES / "loop", tmp_path, dirs_exist_ok=True)
    (tmp_path / "lp_loop_b2i2.txt").unlink()
    with pytest.raises(SystemExit) as ended:
        post.main(["loop", str(tmp_path)])
    assert "lp_loop_b2i2.txt: cannot read" in str(ended.value.code)


def test_lossy_integrator_case_starts_at_180_degrees():
    data = read_wrdata(CASES / "loop" / "loop_b1i1.txt")
    loop_gain = measure.middlebrook(data["tv"], data["ti"])
    with pytest.raises(ValueError, match="not a negative-feedback"):
        measure.phase_margin_deg(data.scale, loop_gain)
    margin, crossover = post.local_margin(data.scale, loop_gain)
    assert (margin, crossover) == pytest.approx(
        exact_margin(loop_model(*LOOP["b1i1"]), 10e6, 2e9), rel=0.01
    )


def test_local_margin_refuses_the_wrong_sign():
    freq = np.logspace(6, 9, 61)
    with pytest.raises(ValueError, match="not a negative-feedback"):
        post.local_margin(freq, -two_pole(freq, 1e4, 13e3, 171e6))
    # a loop with no integrator left at 10 MHz is not the OTA's own loop either
    with pytest.raises(ValueError, match="not a negative-feedback"):
        post.local_margin(freq, two_pole(freq, 1e4, 1e9, 2e9))


def test_local_margin_needs_points_above_10_mhz():
    freq = np.logspace(3, 7, 81)
    with pytest.raises(ValueError, match="fewer than two points"):
        post.local_margin(freq[:-1], two_pole(freq[:-1], 1e4, 13e3, 171e6))


# common-mode loop

def test_cm_return_ratio_inverts_the_closed_loop():
    loop_gain = np.array([100.0, 1.0, -0.5 + 2j, 1e-3j])
    assert post.cm_return_ratio(loop_gain / (1 + loop_gain)) == pytest.approx(loop_gain)


def test_cm_return_ratio_refuses_bad_input():
    for bad in ([1.0, 0.5], [np.nan], [], [["a"]], np.array(["0.5"])):
        with pytest.raises(ValueError):
            post.cm_return_ratio(bad)


def test_cmloop_margins_in_ota_order(capsys):
    printed = figures(capsys, "cmloop", CASES / "cmloop")
    expected = [
        exact_margin(lambda freq, ota=ota: two_pole(freq, *CM[ota]), 1e3, 2e9)
        for ota in post.OTAS
    ]
    assert printed["pm_deg"] == pytest.approx([margin for margin, _ in expected], abs=0.3)
    assert printed["crossover_hz"] == pytest.approx([hz for _, hz in expected], rel=0.01)
    assert printed["b2i1_pm_deg"] == pytest.approx([expected[2][0]], abs=0.3)


def test_cmloop_low_power_margins(capsys):
    printed = figures(capsys, "cmloop", CASES / "cmloop")
    expected = [
        exact_margin(lambda freq, ota=ota: two_pole(freq, *LP_CM[ota]), 1e3, 2e9)
        for ota in post.OTAS
    ]
    assert printed["lp_pm_deg"] == pytest.approx([margin for margin, _ in expected], abs=0.3)
    assert printed["lp_crossover_hz"] == pytest.approx([hz for _, hz in expected], rel=0.01)
    assert printed["b2i2_lp_pm_deg"] == pytest.approx([expected[3][0]], abs=0.3)
    assert len(printed["pm_deg"]) == 4


# error-amplifier loop

def test_ealoop_figures(capsys):
    printed = figures(capsys, "ealoop", CASES / "ealoop")
    margin, crossover = exact_margin(lambda freq: two_pole(freq, 50.0, 80e3, 3e6), 1, 1e9)
    assert printed["pm_deg"] == pytest.approx([margin], abs=0.3)
    assert printed["crossover_hz"] == pytest.approx([crossover], rel=0.01)
    assert printed["ea_gain_db"] == pytest.approx([20 * np.log10(31.6)], abs=0.01)


def test_ealoop_needs_an_input(tmp_path):
    data = read_wrdata(CASES / "ealoop" / "ealoop.txt")
    columns = {name: data[name] for name in ("tv", "ti", "vout")}
    columns["vin"] = np.zeros(data.scale.size, dtype=complex)
    write_wrdata(tmp_path / "ealoop.txt", "frequency", data.scale, columns)
    with pytest.raises(ValueError, match="input is zero"):
        post.ealoop_figures(tmp_path)


# capacitor array

@pytest.mark.parametrize("wide, narrow", [(1.30, 0.80), (1.20, 0.70)])
def test_dnl_takes_the_largest_step_error_either_sign(wide, narrow):
    caps, steps = steps_with({63: wide, 31: narrow})
    lsb = steps.sum() / 127
    expected = max(abs(wide * 67e-15 / lsb - 1), abs(narrow * 67e-15 / lsb - 1))
    dnl, measured_lsb = post.dnl_lsb(caps)
    assert measured_lsb == pytest.approx(lsb, rel=1e-12)
    assert dnl == pytest.approx(expected, rel=1e-9)
    # the same errors in the other order along the codes
    dnl, _ = post.dnl_lsb(steps_with({63: narrow, 31: wide})[0])
    assert dnl == pytest.approx(expected, rel=1e-9)


def test_dnl_of_a_straight_array_is_zero():
    assert post.dnl_lsb(12e-12 + 67e-15 * np.arange(128))[0] == pytest.approx(0, abs=1e-9)


def test_dnl_refuses_bad_arrays():
    for bad in (12e-12 - 67e-15 * np.arange(128), np.full(128, 1e-12), [1e-12, 2e-12],
                np.append(np.arange(127.0), np.nan)):
        with pytest.raises(ValueError):
            post.dnl_lsb(bad)


def test_capdnl_figures(capsys):
    printed = figures(capsys, "capdnl", CASES / "capdnl")
    caps, steps = steps_with({63: 1.30, 31: 0.80})
    lsb = steps.sum() / 127
    assert printed["dnl_lsb"] == pytest.approx([1.30 * 67e-15 / lsb - 1], rel=1e-6)
    assert printed["lsb_ff"] == pytest.approx([lsb * 1e15], rel=1e-6)
    assert printed["c48_pf"] == pytest.approx([caps[48] * 1e12], rel=1e-6)
    assert printed["replica_minus_filter_c0_ff"] == pytest.approx([80.0], abs=0.01)
    assert printed["replica_minus_filter_c48_ff"] == pytest.approx([230.0], abs=0.01)
    assert printed["replica_minus_filter_c127_ff"] == pytest.approx([475.0], abs=0.01)


def test_capdnl_needs_every_code(tmp_path):
    shutil.copytree(CASES / "capdnl", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "capdnl_filter.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="codes 0 to 127"):
        post.capdnl_figures(tmp_path)


def test_capdnl_needs_the_replica_codes(tmp_path):
    shutil.copytree(CASES / "capdnl", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "capdnl_replica.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match=r"codes \[48\]"):
        post.capdnl_figures(tmp_path)


def test_capdnl_refuses_repeated_codes(tmp_path):
    shutil.copytree(CASES / "capdnl", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "capdnl_replica.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[1]] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match="distinct integers"):
        post.capdnl_figures(tmp_path)


# intermodulation

def test_im3_worst_product_over_weaker_tone(capsys):
    printed = figures(capsys, "im3", CASES / "im3")
    assert printed["im3_dbc"] == pytest.approx([20 * np.log10(3e-4 / 0.1)], abs=0.1)


def test_im3_needs_cal_done_through_the_window(tmp_path):
    data = read_wrdata(CASES / "im3" / "im3.txt")
    late = (data.scale > 15e-6).astype(float)
    write_wrdata(tmp_path / "im3.txt", "time", data.scale,
                 {"vout": data["vout"], "done_level": late})
    with pytest.raises(ValueError, match="CAL_DONE"):
        post.im3_figures(tmp_path)


def test_im3_needs_the_whole_window(tmp_path):
    data = read_wrdata(CASES / "im3" / "im3.txt")
    short = data.scale <= 20e-6
    write_wrdata(tmp_path / "im3.txt", "time", data.scale[short],
                 {"vout": data["vout"][short], "done_level": data["done_level"][short]})
    with pytest.raises(ValueError, match="outside the transient"):
        post.im3_figures(tmp_path)


# start-up

def test_startup_levels(capsys):
    printed = figures(capsys, "startup", CASES / "startup")
    # held 3 and 20 mV below VDD, then outputs above VREF with OUTP high, biquad 1 below
    # VREF with MN high
    assert printed["out_held_below_vdd_mv"] == pytest.approx([3.0], abs=0.01)
    assert printed["inner_held_below_vdd_mv"] == pytest.approx([20.0], abs=0.01)
    assert printed["out_cm_err_mv"] == pytest.approx([2.0], abs=0.01)
    assert printed["out_diff_mv"] == pytest.approx([2.0], abs=0.01)
    assert printed["inner_cm_err_mv"] == pytest.approx([3.5], abs=0.01)
    assert printed["inner_diff_mv"] == pytest.approx([3.0], abs=0.01)
    # the code that CAL_DONE brings, 45, not the 48 held before it
    assert printed["cal_done_level"] == pytest.approx([1.0])
    assert printed["code"] == [45.0]
    assert printed["code_margin"] == [45.0]


def test_startup_refuses_a_run_that_did_not_calibrate(tmp_path):
    data = read_wrdata(CASES / "startup" / "startup.txt")
    columns = {name: data[name] for name in data if name != "time"}
    columns["done"] = np.zeros(data.scale.size)
    write_wrdata(tmp_path / "startup.txt", "time", data.scale, columns)
    with pytest.raises(ValueError, match="did not calibrate"):
        post.startup_figures(tmp_path)


def test_cases_match_their_generator(tmp_path):
    cases.write_all(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.txt"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.txt"))
    assert written == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


@pytest.mark.parametrize("pair", [("outp", "outn"), ("mp", "mn")])
def test_startup_refuses_a_run_that_never_reached_vdd(tmp_path, pair):
    data = read_wrdata(CASES / "startup" / "startup.txt")
    columns = {name: data[name] for name in ("outp", "outn", "mp", "mn", "vref", "vdd")}
    fought = data.scale < post.HOLD_RELEASE_S
    for name in pair:
        columns[name] = np.where(fought, np.minimum(columns[name], 0.64), columns[name])
    write_wrdata(tmp_path / "startup.txt", "time", data.scale, columns)
    with pytest.raises(ValueError, match="did not start from VDD"):
        post.startup_figures(tmp_path)


def test_held_below_supply_reads_only_before_the_release():
    time = np.linspace(0, 2e-6, 2001)
    supply = np.full(time.size, 1.2)
    released = time > post.HOLD_RELEASE_S
    positive = np.where(released, 0.4, 1.19)
    negative = np.where(released, 0.4, 1.17)
    drop = post.held_below_supply(time, positive, negative, supply)
    assert drop == pytest.approx(0.02, abs=1e-6)
    # the pair swapped gives the same common mode, a pair above the supply a negative drop
    assert post.held_below_supply(time, negative, positive, supply) == pytest.approx(drop)
    assert post.held_below_supply(time, positive + 0.05, negative + 0.05, supply) == (
        pytest.approx(-0.03, abs=1e-6)
    )


def test_held_below_supply_needs_the_hold_inside_the_run():
    time = np.linspace(1.45e-6, 3e-6, 301)
    flat = np.full(time.size, 1.2)
    with pytest.raises(ValueError, match="outside the transient"):
        post.held_below_supply(time, flat, flat, flat)


def test_window_mean_of_a_ramp_is_its_middle():
    time = np.array([0.0, 0.3e-6, 0.55e-6, 1e-6])
    ramp = 2e6 * time
    assert post.window_mean(time, ramp, 0.1e-6, 0.9e-6) == pytest.approx(1.0, rel=1e-12)
    assert post.window_mean(time, 2.0 - ramp, 0.1e-6, 0.9e-6) == pytest.approx(1.0, rel=1e-12)
    assert post.window_mean(time, ramp, 0.1e-6, 0.5e-6) == pytest.approx(0.6, rel=1e-12)
    assert post.window_mean(time, 2.0 - ramp, 0.1e-6, 0.5e-6) == pytest.approx(1.4, rel=1e-12)


def test_window_mean_refuses_bad_windows():
    time = np.linspace(0, 1e-6, 11)
    flat = np.full(time.size, 0.4)
    for start, stop in ((-0.1e-6, 0.5e-6), (0.5e-6, 1.1e-6), (0.6e-6, 0.5e-6), (0.41e-6, 0.49e-6)):
        with pytest.raises(ValueError):
            post.window_mean(time, flat, start, stop)


def test_startup_needs_the_supply(tmp_path):
    data = read_wrdata(CASES / "startup" / "startup.txt")
    columns = {name: data[name] for name in ("outp", "outn", "mp", "mn", "vref")}
    write_wrdata(tmp_path / "startup.txt", "time", data.scale, columns)
    with pytest.raises(SystemExit) as ended:
        post.main(["startup", str(tmp_path)])
    assert "no vector 'vdd'" in str(ended.value.code)


def test_final_levels_average_the_last_span():
    time = np.linspace(0, 1e-6, 1001)
    positive = 0.41 + 0.01 * np.sin(2 * np.pi * 20e6 * time) + (time < 0.85e-6)
    negative = np.full(time.size, 0.40)
    common, difference = post.final_levels(time, positive, negative, np.full(time.size, 0.4))
    assert common == pytest.approx(0.005, abs=1e-6)
    assert difference == pytest.approx(0.01, abs=1e-6)
    # the pair swapped
    common, difference = post.final_levels(time, negative, positive, np.full(time.size, 0.4))
    assert (common, difference) == pytest.approx((0.005, 0.01), abs=1e-6)


def test_final_levels_refuse_bad_input():
    time = np.linspace(0, 1e-6, 101)
    flat = np.full(time.size, 0.4)
    with pytest.raises(ValueError, match="strictly increasing"):
        post.final_levels(time[::-1], flat, flat, flat)
    with pytest.raises(ValueError, match="shorter"):
        post.final_levels(time[:5], flat[:5], flat[:5], flat[:5])
    with pytest.raises(ValueError, match="does not match"):
        post.final_levels(time, flat[:-1], flat, flat)
    with pytest.raises(ValueError, match="does not match"):
        post.final_levels(time, np.where(time > 0.95e-6, np.nan, 0.4), flat, flat)


# low-power start-up and mode changes

def _mode_columns():
    data = read_wrdata(CASES / "mode" / "mode.txt")
    return data.scale, {name: data[name] for name in data if name != "time"}


def _mode_change(edge, stop):
    """The case's change from 5 us after an edge to its state's end, at the windows' centres.

    The source crosses half the supply half a step before the case's edge.
    """
    crossing = edge - cases.STARTUP_STEP_S / 2
    early = np.array([crossing + 5e-6])
    final = np.array([stop - 50e-9])
    common = [cases.mode_levels(time)[0][0] for time in (early, final)]
    difference = [cases.mode_levels(time)[1][0] for time in (early, final)]
    return abs(common[0] - common[1]), abs(difference[0] - difference[1])


def test_mode_figures(capsys):
    printed = figures(capsys, "mode", CASES / "mode")
    assert printed["out_held_below_vdd_mv"] == pytest.approx([2.0], abs=0.01)
    assert printed["inner_held_below_vdd_mv"] == pytest.approx([10.0], abs=0.01)
    assert printed["lp_startup_mv"] == pytest.approx([0.9], abs=0.001)
    assert printed["lp_startup_diff_mv"] == pytest.approx([0.2], abs=0.001)
    assert printed["lp_startup_read_after_release_us"] == pytest.approx([3.0], abs=0.01)

    fall = _mode_change(cases.MODE_FALL_S, cases.MODE_RISE_S - cases.STARTUP_STEP_S / 2)
    rise = _mode_change(cases.MODE_RISE_S, cases.MODE_STOP_S)
    assert printed["lp_switch_fall_cm_mv"] == pytest.approx([fall[0] * 1e3], rel=0.01)
    assert printed["lp_switch_fall_diff_mv"] == pytest.approx([fall[1] * 1e3], abs=1e-3)
    assert printed["lp_switch_rise_cm_mv"] == pytest.approx([rise[0] * 1e3], abs=1e-3)
    assert printed["lp_switch_rise_diff_mv"] == pytest.approx([rise[1] * 1e3], rel=0.01)
    # the larger of the two at each edge: common mode at the fall, offset at the rise
    assert printed["lp_switch_mv"] == pytest.approx([fall[0] * 1e3, rise[1] * 1e3], rel=0.01)
    assert fall[0] > 0.1e-3 and rise[1] > 0.1e-3

    assert printed["idd_lp_fsel0_ma"] == pytest.approx([1.39], rel=1e-6)
    assert printed["idd_lp_fsel16_ma"] == pytest.approx([1.39], rel=1e-6)
    assert printed["idd_fp_fsel16_ma"] == pytest.approx([5.26], rel=1e-6)
    assert printed["idd_lp_end_ma"] == pytest.approx([1.39], rel=1e-6)
    assert printed["code"] == [48.0]


def test_level_edges_find_both_directions():
    time = np.linspace(0, 10e-6, 1001)
    supply = 1.2 * np.clip(time / 0.5e-6, 0, 1)
    level = np.where((time < 3e-6) | (time >= 6e-6), supply, 0.0)
    initial, edges = post.level_edges(time, level, supply)
    assert initial is True
    assert [rising for _, rising in edges] == [False, True]
    assert [edge for edge, _ in edges] == pytest.approx([2.995e-6, 5.995e-6], abs=1e-12)
    # a level that follows the ramp is high from the start, with no edge
    assert post.level_edges(time, supply, supply) == (True, [])
    with pytest.raises(ValueError, match="never comes up"):
        post.level_edges(time, level, np.zeros(time.size))


def test_mode_refuses_a_filter_left_in_full_power(tmp_path):
    time, columns = _mode_columns()
    columns["lp"] = np.zeros(time.size)
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="did not set the mode"):
        post.mode_figures(tmp_path)


def test_mode_refuses_an_lp_that_ignores_lowp(tmp_path):
    time, columns = _mode_columns()
    columns["lp"] = columns["vdd"]
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="LP is high from"):
        post.mode_figures(tmp_path)


def test_mode_refuses_an_extra_lowp_edge(tmp_path):
    time, columns = _mode_columns()
    columns["lowp"] = np.where((time > 14e-6) & (time < 15e-6), 0.0, columns["lowp"])
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="fall once and rise once"):
        post.mode_figures(tmp_path)


def test_mode_refuses_a_state_too_short_for_its_reading(tmp_path):
    time, columns = _mode_columns()
    short = time <= 16.5e-6
    write_wrdata(tmp_path / "mode.txt", "time", time[short],
                 {name: values[short] for name, values in columns.items()})
    with pytest.raises(ValueError, match="before its reading"):
        post.mode_figures(tmp_path)


def test_mode_refuses_a_code_out_of_reset(tmp_path):
    time, columns = _mode_columns()
    columns["k0"] = columns["vdd"]
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="not 48"):
        post.mode_figures(tmp_path)


def test_mode_refuses_a_run_that_never_reached_vdd(tmp_path):
    time, columns = _mode_columns()
    held = time < cases.MODE_RELEASE_S
    columns["mp"] = np.where(held, np.minimum(columns["mp"], 0.64), columns["mp"])
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="did not start from VDD"):
        post.mode_figures(tmp_path)


def test_mode_refuses_steps_out_of_order(tmp_path):
    time, columns = _mode_columns()
    columns["fsel4"] = np.where(time >= 7e-6, columns["vdd"], 0.0)
    write_wrdata(tmp_path / "mode.txt", "time", time, columns)
    with pytest.raises(ValueError, match="out of order"):
        post.mode_figures(tmp_path)


# missing and garbled files

@pytest.mark.parametrize("bench, name", [
    ("loop", "loop_b2i1.txt"),
    ("cmloop", "cmloop_b1i2.txt"),
    ("ealoop", "ealoop.txt"),
    ("capdnl", "capdnl_replica.txt"),
    ("im3", "im3.txt"),
    ("startup", "startup.txt"),
    ("loop", "lp_loop_b1i2.txt"),
    ("cmloop", "lp_cmloop_b2i2.txt"),
    ("mode", "mode.txt"),
])
def test_missing_or_garbled_file_ends_the_run(tmp_path, capsys, bench, name):
    shutil.copytree(CASES / bench, tmp_path / "missing")
    (tmp_path / "missing" / name).unlink()
    with pytest.raises(SystemExit) as ended:
        post.main([bench, str(tmp_path / "missing")])
    assert "cannot read" in str(ended.value.code)

    shutil.copytree(CASES / bench, tmp_path / "garbled")
    path = tmp_path / "garbled" / name
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "1.0e-3x"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as ended:
        post.main([bench, str(tmp_path / "garbled")])
    assert "is not a number" in str(ended.value.code)


def test_every_bench_is_listed():
    assert set(post.BENCHES) >= {"loop", "cmloop", "ealoop", "capdnl", "im3", "startup", "mode"}
