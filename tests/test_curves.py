import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from purcal import curves, filter_split, measure
from purcal.spicedata import SpiceDataError, read_wrdata

CASES = Path(__file__).parent / "cases" / "curves"
POST_CASES = Path(__file__).parent / "cases" / "post"
RUNS = CASES / "runs"

_spec = importlib.util.spec_from_file_location("curves_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)
_spec = importlib.util.spec_from_file_location("post_cases", POST_CASES / "generate.py")
post_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post_cases)
write_wrdata = post_cases.write_wrdata


# where a curve comes from

def test_capbank_netlist_kinds():
    extracted = (RUNS / "spec" / "filter" / "tt" / "cells.spice").read_text()
    assert curves.capbank_netlist(extracted) == "extracted capbank"
    # the schematic mentions the extracted array inside the subcircuit, which does not count
    schematic = (CASES / "cells_schematic.spice").read_text()
    assert curves.capbank_netlist(schematic) == "schematic capbank"
    with pytest.raises(curves.CurveError, match="no subcircuit capbank"):
        curves.capbank_netlist(extracted.replace("capbank", "bank"))


def test_run_label_names_bench_corner_and_netlist(tmp_path):
    label = curves.run_label(RUNS / "spec" / "filter" / "tt")
    assert label.startswith("filter bench, tt, extracted capbank (")
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.run_label(tmp_path)


def test_recorded_code(tmp_path):
    assert curves.recorded_code(RUNS / "spec" / "filter" / "tt") == 42
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.recorded_code(tmp_path)
    (tmp_path / "calibration.log").write_text("code = 42.5\n")
    with pytest.raises(curves.CurveError, match="not an integer"):
        curves.recorded_code(tmp_path)
    (tmp_path / "calibration.log").write_text("code = x42\n")
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.recorded_code(tmp_path)


def test_work_decks_must_come_from_the_drawn_runs(tmp_path):
    header = (RUNS / "spec" / "filter" / "tt" / "header.spice").resolve()
    for deck in ("calibration.sp", "fsel63.sp"):
        (tmp_path / deck).write_text(f'* deck\n.include "{header}"\n')
    curves.check_work_source(tmp_path, RUNS)
    (tmp_path / "fsel63.sp").write_text('* deck\n.include "/elsewhere/header.spice"\n')
    with pytest.raises(curves.CurveError, match="fsel63.sp was not made from"):
        curves.check_work_source(tmp_path, RUNS)
    (tmp_path / "fsel63.sp").unlink()
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.check_work_source(tmp_path, RUNS)


def test_simulate_stops_on_a_missing_file_before_ngspice(tmp_path):
    with pytest.raises(curves.CurveError, match="no file .*header.spice"):
        curves.simulate(tmp_path / "runs", tmp_path / "work", tmp_path / ".spiceinit")
    assert not (tmp_path / "work").exists()


# responses and noise

def test_response_cutoff_and_gain():
    freq, gain, low, cutoff = curves.response(POST_CASES / "filter" / "ac_fsel44.txt")
    assert cutoff == pytest.approx(post_cases.FILTER_CUTOFF_HZ["ac_fsel44"], rel=2e-3)
    assert low == pytest.approx(20 * np.log10(post_cases.FILTER_GAIN), abs=1e-3)
    # 24 dB an octave, far above the cutoff
    assert np.interp(np.log(20e6), np.log(freq), gain) - np.interp(np.log(10e6), np.log(freq), gain) \
        == pytest.approx(-24.0, abs=0.5)


def test_response_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(SpiceDataError, match="cannot read"):
        curves.response(tmp_path / "ac_fsel63.txt")
    lines = (POST_CASES / "filter" / "ac_fsel44.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match=":6:"):
        curves.response(tmp_path / "ac.txt")


def test_noise_density_in_nanovolts_and_band_in_microvolts(tmp_path):
    freq, density, rms = curves.noise_density(POST_CASES / "filter" / "noise_fsel44.txt")
    assert density == pytest.approx(np.full(freq.size, post_cases.NOISE_DENSITY * 1e9))
    assert rms == pytest.approx(post_cases.NOISE_DENSITY * np.sqrt(2.2e6 - 20e3) * 1e6, rel=1e-6)
    write_wrdata(tmp_path / "noise.txt", "frequency", freq, {"onoise_spectrum": density})
    with pytest.raises(KeyError, match="inoise_spectrum"):
        curves.noise_density(tmp_path / "noise.txt")


# calibration transient

def test_bits_code_bit_zero_first():
    supply = np.full(3, 1.2)
    bits = [np.array([0.0, 1.2, 1.2]), np.array([1.2, 0.0, 0.0]), np.array([0.0, 0.0, 1.2])]
    assert curves.bits_code(bits, supply).tolist() == [2, 1, 5]
    # a bit just under half the supply reads low
    assert curves.bits_code([np.array([0.59, 0.61, 0.0])], supply).tolist() == [0, 1, 0]
    with pytest.raises(curves.CurveError, match="bit 1 has 2 points"):
        curves.bits_code([np.zeros(3), np.zeros(2)], supply)


def test_calibration_waveforms_follow_the_search():
    waves = curves.calibration_waveforms(CASES / "calibration.txt")
    assert waves["code"] == cases.FINAL_CODE
    assert waves["done_s"] == pytest.approx(cases.DONE_S, abs=cases.STEP_S)
    middles = [cases.SEARCH_START_S + (index + 0.3) * cases.TRIAL_S
               for index in range(len(cases.TRIALS))]
    trial = np.interp(middles, waves["time"], waves["trial"])
    assert trial.tolist() == list(cases.TRIALS)
    before, after = np.interp([cases.DONE_S - 0.2e-6, cases.DONE_S + 0.2e-6],
                              waves["time"], waves["output"])
    assert (before, after) == (cases.RESET_CODE, cases.FINAL_CODE)
    assert np.max(waves["sense"]) == pytest.approx(0.4)


def test_calibration_waveforms_need_cal_done_and_every_bit(tmp_path):
    data = read_wrdata(CASES / "calibration.txt")
    columns = {name: values for name, values in data.items() if name != "time"}
    low = dict(columns)
    low["v(cal_done)"] = np.zeros(data.scale.size)
    write_wrdata(tmp_path / "low.txt", "time", data.scale, low)
    with pytest.raises(curves.CurveError, match="CAL_DONE is low"):
        curves.calibration_waveforms(tmp_path / "low.txt")
    del columns["v(r6)"]
    write_wrdata(tmp_path / "short.txt", "time", data.scale, columns)
    with pytest.raises(KeyError, match="v\\(r6\\)"):
        curves.calibration_waveforms(tmp_path / "short.txt")


# two-tone spectrum

def test_spectrum_against_the_weaker_tone():
    time = np.linspace(0.0, 14e-6, 2801)
    v = (0.1 * np.sin(2 * np.pi * 700e3 * time) + 0.05 * np.sin(2 * np.pi * 800e3 * time)
         + 1e-4 * np.cos(2 * np.pi * 900e3 * time) + 4e-5 * np.sin(2 * np.pi * 2.2e6 * time))
    freqs, level = curves.spectrum_dbc(time, v, 4e-6, 10e-6, (700e3, 800e3))
    assert freqs[0] == pytest.approx(100e3) and freqs[-1] == pytest.approx(3e6)
    assert np.diff(freqs) == pytest.approx(np.full(freqs.size - 1, 100e3))
    at = {round(f / 1e3): value for f, value in zip(freqs, level)}
    assert at[700] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert at[800] == pytest.approx(0.0, abs=0.01)
    assert at[900] == pytest.approx(20 * np.log10(1e-4 / 0.05), abs=0.05)
    assert at[2200] == pytest.approx(20 * np.log10(4e-5 / 0.05), abs=0.1)
    assert at[600] < -100


def test_im3_spectrum_marks_the_products():
    freqs, level, im3 = curves.im3_spectrum(POST_CASES / "im3" / "im3.txt", window=(12e-6, 10e-6))
    at = {round(f / 1e3): value for f, value in zip(freqs, level)}
    assert at[900] == pytest.approx(20 * np.log10(3e-4 / 0.1), abs=0.2)
    assert at[600] == pytest.approx(20 * np.log10(1e-4 / 0.1), abs=0.2)
    assert im3 == pytest.approx(at[900], abs=1e-6)


def test_im3_spectrum_needs_a_whole_window(tmp_path):
    with pytest.raises(ValueError, match="outside the transient"):
        curves.im3_spectrum(POST_CASES / "im3" / "im3.txt", window=(14e-6, 10e-6))
    with pytest.raises(ValueError, match="integer number"):
        curves.im3_spectrum(POST_CASES / "im3" / "im3.txt", window=(12e-6, 7.5e-6))
    with pytest.raises(SpiceDataError, match="cannot read"):
        curves.im3_spectrum(tmp_path / "im3.txt")


# design-time decks

def test_fsel_deck_sets_every_select_bit(tmp_path):
    deck = curves._fsel_deck("header.spice", RUNS / "spec" / "filter" / "tt" / "cells.spice",
                             tmp_path, 42, 63)
    assert "* cutoff code 63, 3.03 MHz" in deck
    for bit in range(6):
        assert f"\nVF{bit} f{bit}s 0 {{vdd}}\n" in deck
    assert "\nVK1 k1 0 {1*vdd}\n" in deck and "\nVK0 k0 0 {0*vdd}\n" in deck
    assert "\nwrdata ac_fsel63.txt h\n" in deck


def test_calibration_deck_writes_waveforms_only_when_asked(tmp_path):
    netlist = RUNS / "spec" / "filter" / "tt" / "cells.spice"
    plain = filter_split.calibration_deck("header.spice", netlist, tmp_path)
    written = filter_split.calibration_deck("header.spice", netlist, tmp_path,
                                            waveforms=curves.WAVEFORMS_FILE)
    assert "wrdata" not in plain
    assert f"\nwrdata calibration.txt {' '.join(filter_split.WAVEFORMS)}\n" in written
    assert "v(xdut.xcal.rep)" in written.split("\nsave ")[1].splitlines()[0]
    assert measure.FSEL_MAX == curves.FSEL_3M


# the four plots' data

def _recorded_set(root):
    runs, work = root / "runs", root / "work"
    filter_tt, im3_tt = runs / "spec" / "filter" / "tt", runs / "spec" / "im3" / "tt"
    mode_tt = runs / "spec" / "mode" / "tt"
    for folder in (filter_tt, im3_tt, mode_tt, work):
        folder.mkdir(parents=True)
    for folder in (filter_tt, im3_tt, mode_tt):
        shutil.copy(RUNS / "spec" / "filter" / "tt" / "cells.spice", folder)
    shutil.copy(RUNS / "spec" / "filter" / "tt" / "calibration.log", filter_tt)
    (filter_tt / "filter.log").write_text(FILTER_LOG)
    shutil.copy(POST_CASES / "mode" / "mode.txt", mode_tt)
    for mode, folder in curves.MODE_FOLDERS.items():
        (work / folder).mkdir()
        shutil.copy(POST_CASES / "filter" / "ac_fsel44.txt", work / folder / curves.MODE_RESPONSE_FILE)
        (work / folder / "modes.log").write_text(power_log(POWER[mode]))
        (work / folder / "modes.sp").write_text(f'* deck\n.include "{(filter_tt / "header.spice").resolve()}"\n')
    for name in ("ac_fsel0.txt", "ac_fsel44.txt", "noise_fsel44.txt"):
        shutil.copy(POST_CASES / "filter" / name, filter_tt)
    shutil.copy(POST_CASES / "im3" / "im3.txt", im3_tt)
    shutil.copy(POST_CASES / "filter" / "ac_fsel44.txt", work / "ac_fsel63.txt")
    shutil.copy(CASES / "calibration.txt", work)
    for deck in ("calibration.sp", "fsel63.sp"):
        (work / deck).write_text(f'* deck\n.include "{(filter_tt / "header.spice").resolve()}"\n')
    return runs, work


def test_collect_reads_every_plot(tmp_path):
    runs, work = _recorded_set(tmp_path)
    data = curves.collect(runs, work)
    assert data["code"] == 42
    assert sorted(data["responses"]) == [0, 44, 63]
    assert data["responses"][0][3] == pytest.approx(post_cases.FILTER_CUTOFF_HZ["ac_fsel0"], rel=2e-3)
    assert data["calibration"]["code"] == cases.FINAL_CODE
    assert data["im3_label"].startswith("im3 bench, tt, extracted capbank")
    assert data["mode_label"].startswith("mode bench, tt, extracted capbank")
    assert sorted(data["modes"]) == ["full", "low"]
    assert data["power"]["low"] == POWER["low"]
    assert data["recorded_power"] == {"full": (44, 6.2), "low": (0, 1.55)}
    assert data["mode"]["edges"]["LOWP rises"] == pytest.approx(post_cases.MODE_RISE_S, abs=20e-9)


@pytest.mark.parametrize("missing", ["runs/spec/filter/tt/ac_fsel0.txt",
                                     "runs/spec/filter/tt/noise_fsel44.txt",
                                     "runs/spec/im3/tt/im3.txt", "runs/spec/im3/tt/cells.spice",
                                     "work/ac_fsel63.txt", "work/calibration.txt",
                                     "runs/spec/filter/tt/filter.log", "runs/spec/mode/tt/mode.txt",
                                     "runs/spec/mode/tt/cells.spice",
                                     "work/full_power/ac_fsel16.txt", "work/low_power/modes.log",
                                     "work/low_power/modes.sp"])
def test_collect_fails_on_a_missing_file(tmp_path, missing):
    runs, work = _recorded_set(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        curves.collect(runs, work)


def test_collect_fails_when_the_design_time_power_differs_from_the_filter_bench(tmp_path):
    runs, work = _recorded_set(tmp_path)
    shifted = {**POWER["low"], 0: 1.55 * 1.02}
    (work / "low_power" / "modes.log").write_text(power_log(shifted))
    with pytest.raises(curves.CurveError, match="low power at FSEL 0 is 1.581 mW here and 1.55 mW"):
        curves.collect(runs, work)


# both modes

FILTER_LOG = """p_filter_mw = 6.200000e+00
p_rest_mw = 1.100000e-01
ron_r_filter = 8.190000e-03
p_filter_lp_mw = 1.550000e+00
"""
POWER = {"full": {fsel: 6.2 + 0.001 * fsel for fsel in curves.POWER_CODES["full"]},
         "low": {fsel: 1.55 for fsel in curves.POWER_CODES["low"]}}


def power_log(points):
    lines = ["Note: Transient op started"]
    lines += [f"p_filter_mw_fsel{fsel} = {value:.6e}" for fsel, value in points.items()]
    return "\n".join(lines) + "\n"


def test_power_points_read_every_code(tmp_path):
    (tmp_path / "modes.log").write_text(power_log(POWER["full"]))
    assert curves.power_points(tmp_path / "modes.log", curves.POWER_CODES["full"]) == \
        pytest.approx(POWER["full"])
    (tmp_path / "modes.log").write_text(power_log({0: 1.5, 4: 1.5}))
    with pytest.raises(curves.CurveError, match="no line 'p_filter_mw_fsel8 = number'"):
        curves.power_points(tmp_path / "modes.log", curves.POWER_CODES["low"])
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.power_points(tmp_path / "nothing.log", (0,))


def test_recorded_power_and_its_check(tmp_path):
    (tmp_path / "filter.log").write_text(FILTER_LOG)
    recorded = curves.recorded_power(tmp_path)
    assert recorded == {"full": (44, 6.2), "low": (0, 1.55)}
    curves.check_power(POWER, recorded)
    with pytest.raises(curves.CurveError, match="full power has no point at FSEL 44"):
        curves.check_power({"full": {0: 6.2}, "low": POWER["low"]}, recorded)
    (tmp_path / "filter.log").write_text(FILTER_LOG.replace("p_filter_lp_mw", "p_lp"))
    with pytest.raises(curves.CurveError, match="p_filter_lp_mw"):
        curves.recorded_power(tmp_path)


def test_power_deck_holds_lp_high_in_low_power_only(tmp_path):
    netlist = RUNS / "spec" / "filter" / "tt" / "cells.spice"
    low = curves.power_deck("header.spice", netlist, tmp_path, 42, "low")
    full = curves.power_deck("header.spice", netlist, tmp_path, 42, "full")
    assert "\nalter v.xheld.vlp dc = $&supply\n" in low
    assert "v.xheld.vlp" not in full.split(".control")[1]
    # the held logic starts with LP low, as in the filter bench
    assert "\nVLP lp 0 {0*vdd}\n" in low
    for deck, mode in ((low, "low"), (full, "full")):
        control = deck.split("\n.control\n")[1]
        assert control.count("\nop\n") == len(curves.POWER_CODES[mode])
        assert control.count("wrdata ") == 1
        for fsel in curves.POWER_CODES[mode]:
            assert f"\nprint p_filter_mw_fsel{fsel}\n" in control
        assert deck.endswith(".endc\n.end\n")


def test_power_deck_sets_each_code_before_its_operating_point(tmp_path):
    deck = curves.power_deck("header.spice", RUNS / "spec" / "filter" / "tt" / "cells.spice",
                             tmp_path, 42, "full")
    control = deck.split("\n.control\n")[1]
    step = control.split("* cutoff code 44\n")[1].split("\n\n")[0].splitlines()
    # 44 is 101100 in binary
    assert step[:6] == ["alter v.xcutoff.vf0 dc = 0", "alter v.xcutoff.vf1 dc = 0",
                        "alter v.xcutoff.vf2 dc = $&supply", "alter v.xcutoff.vf3 dc = $&supply",
                        "alter v.xcutoff.vf4 dc = 0", "alter v.xcutoff.vf5 dc = $&supply"]
    assert step[6] == "optran 0 0 0 20n 1.5u 0" and step[7] == "op"
    assert "optran 0 0 0 20n 3u 0" in control.split("* cutoff code 0\n")[1].split("\n\n")[0]
    response = control.split("* cutoff code 16\n")[1].split("\n\n")[0]
    assert response.endswith("wrdata ac_fsel16.txt h")


def test_power_stops_on_a_bad_mode_or_a_missing_file(tmp_path):
    with pytest.raises(curves.CurveError, match="mode 'half'"):
        curves.power(tmp_path / "runs", tmp_path / "work", tmp_path / ".spiceinit", "half")
    with pytest.raises(curves.CurveError, match="no file .*header.spice"):
        curves.power(tmp_path / "runs", tmp_path / "work", tmp_path / ".spiceinit", "low")
    assert not (tmp_path / "work").exists()


def test_mode_waveforms_follow_the_bench():
    waves = curves.mode_waveforms(POST_CASES / "mode" / "mode.txt")
    edges = list(waves["edges"].values())
    expected = [post_cases.MODE_RELEASE_S, post_cases.MODE_FSEL_STEP_S, post_cases.MODE_FALL_S,
                post_cases.MODE_RISE_S]
    assert edges == pytest.approx(expected, abs=20e-9)
    common, _ = post_cases.mode_levels(waves["time"][-1:])
    assert waves["common"][-1] == pytest.approx(common[0], abs=1e-9)
    before = np.interp(post_cases.MODE_FSEL_STEP_S - 0.1e-6, waves["time"], waves["difference"])
    assert before == pytest.approx(post_cases.MODE_STARTUP_DIFF_V, abs=1e-6)


def test_mode_waveforms_need_the_lowp_edges(tmp_path):
    data = read_wrdata(POST_CASES / "mode" / "mode.txt")
    columns = {name: values for name, values in data.items() if name != "time"}
    columns["lowp"] = columns["vdd"]
    write_wrdata(tmp_path / "mode.txt", "time", data.scale, columns)
    with pytest.raises(ValueError, match="LOWP must start high"):
        curves.mode_waveforms(tmp_path / "mode.txt")


@pytest.mark.parametrize("argv", [["power", "runs", "work", "init"], ["draw", "runs", "work", "doc", "x"],
                                  ["sweep", "runs", "work", "doc"], []])
def test_main_refuses_a_wrong_command_line(argv):
    with pytest.raises(SystemExit) as stopped:
        curves.main(argv)
    assert "power RUNS WORK SPICEINIT full|low" in str(stopped.value.code)
