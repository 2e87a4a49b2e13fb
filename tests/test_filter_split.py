import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from purcal import filter_split, measure, post

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "post"


def elements(path, name):
    """Element lines of one subcircuit, continuations joined, comments and blank lines left out."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    inside, found = False, []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside and line and not line.startswith("*"):
            found.append(" ".join(words))
    raise AssertionError(f"{path} has no subcircuit {name}")


def instance(path, name):
    """Words of one element line of a deck, continuations joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{path} has {len(lines)} lines {name}"
    return lines[0]


# netlist levels

def test_calibration_top_is_purcal_less_its_filter_and_logic():
    whole = elements(ROOT / "design" / "purcal.sp", "purcal")
    filters = [line for line in whole if line.split()[-1] == "filter"]
    assert len(filters) == 1
    assert whole[-1] == filters[0], "the filter must come last in purcal, after every draw of the rest"
    rest = [line for line in whole[:-1] if line.split()[-1] != "afc_logic"]
    assert len(rest) == len(whole) - 2
    assert elements(ROOT / "design" / "calibration_top.sp", "calibration_top") == rest


def test_calibration_top_brings_out_the_logic_nets():
    logic = next(line for line in elements(ROOT / "design" / "purcal.sp", "purcal")
                 if line.split()[-1] == "afc_logic")
    ports = re.sub(r"\n\+", " ", (ROOT / "design" / "calibration_top.sp").read_text())
    ports = ports.split(".subckt calibration_top", 1)[1].split("\n")[0].split()
    assert [net.lower() for net in logic.split()[1:-1]] == instance(filter_split.CALIBRATION_DECK, "XLOG")[1:-1]
    assert set(logic.split()[1:-1]) <= set(ports)


def test_purcal_buffers_lowp_into_the_logic_and_lp_out_to_the_filter():
    text = re.sub(r"\n\+", " ", (ROOT / "design" / "purcal.sp").read_text())
    pins = text.split(".subckt purcal", 1)[1].split("\n")[0].split()
    assert pins[pins.index("FSEL5") + 1] == "LOWP"
    whole = elements(ROOT / "design" / "purcal.sp", "purcal")
    buffers = {line.split()[0]: line.split()[1:] for line in whole if line.endswith(" sg13g2_buf_2")}
    assert buffers["XILP"] == ["LOWPI", "LOWP", "VDD", "VSS", "sg13g2_buf_2"]
    assert buffers["XOLP"] == ["LPB", "LP", "VDD", "VSS", "sg13g2_buf_2"]
    logic = next(line for line in whole if line.split()[-1] == "afc_logic").split()
    assert logic[4:11] == ["F0", "F1", "F2", "F3", "F4", "F5", "LOWPI"] and logic[-2] == "LP"
    assert whole[-1].split()[-4:] == ["LPB", "VDD", "VSS", "filter"]


def test_calibration_top_brings_out_every_net_of_the_filter():
    ports = Path(ROOT / "design" / "calibration_top.sp").read_text()
    ports = re.sub(r"\n\+", " ", ports).split(".subckt calibration_top", 1)[1].split("\n")[0].split()
    filter_nets = elements(ROOT / "design" / "purcal.sp", "purcal")[-1].split()[1:-1]
    own = {"INP", "INN", "OUTP", "OUTN"}
    assert {net for net in filter_nets if net not in own} <= set(ports)


# decks

def test_filter_deck_holds_the_code_read_back(tmp_path):
    deck = filter_split.filter_deck("header.spice", "cells.spice", tmp_path, 45)
    held = dict(re.findall(r"(?m)^VK(\d) k\d 0 \{(\d)\*vdd\}$", deck))
    assert [int(held[str(bit)]) for bit in range(7)] == [1, 0, 1, 1, 0, 1, 0]
    logic = deck[deck.index(".subckt held_logic"):deck.index(".ends held_logic")].strip().split("\n")
    assert logic[0].split()[2:] == instance(filter_split.CIRCUIT_DECK, "XHELD")[1:-1]
    assert len(logic) == 1 + 5 + 14 + 1
    levels = dict(re.findall(r"(?m)^V(RESET|CHARGE|LATCH|DONE|SAT|R6) \S+ 0 \{(\d)\*vdd\}$", deck))
    assert levels == {"RESET": "1", "CHARGE": "0", "LATCH": "0", "DONE": "1", "SAT": "0", "R6": "1"}
    assert re.search(r"(?m)^\.csparam code=45$", deck)
    assert re.search(r"(?m)^VSAT sat 0 \{1\*vdd\}$",
                     filter_split.filter_deck("header.spice", "cells.spice", tmp_path, 127))
    # the header and netlist first, the bench's deck last
    cutoff = deck[deck.index(".subckt cutoff_code"):deck.index(".ends cutoff_code")].split("\n")
    assert cutoff[0].split()[2:] == instance(filter_split.CIRCUIT_DECK, "XCUTOFF")[1:-1]
    assert cutoff[1:7] == ["VF0 f0s 0 0", "VF1 f1s 0 0", "VF2 f2s 0 {vdd}", "VF3 f3s 0 {vdd}",
                           "VF4 f4s 0 0", "VF5 f5s 0 {vdd}"]
    includes = re.findall(r'(?m)^\.include "(.*)"$', deck)
    assert includes == ["header.spice", "cells.spice", str(filter_split.AC_DECK)]
    assert deck.rstrip().endswith("\n.end") and ".control" not in deck


def test_filter_circuit_draws_as_purcal_does():
    circuit = Path(filter_split.CIRCUIT_DECK).read_text()
    # the calibration side before the filter, so that the draws follow purcal's order
    assert circuit.index("\nXDUT ") < circuit.index("\nXFIL ")
    assert instance(filter_split.CIRCUIT_DECK, "XFIL")[-17:] == [
        "f0", "f1", "f2", "f3", "f4", "f5", *filter_split.CODE_NETS, "lpb", "vddf", "0", "filter"]
    assert "afc_logic" not in circuit


def test_filter_deck_takes_operating_points_by_gmin_then_source_stepping():
    deck = filter_split.AC_DECK.read_text()
    control = deck.split(".control", 1)[1]
    # gmin then source stepping at a 1 mV vntol for the calibrated code's operating points,
    # with optran from rest as the last fallback; after each code change optran from rest
    # alone: 1.5 us at the 2.2 MHz code, 3 us at the slower 280 kHz code, 1.5 us at the
    # low-power 978 kHz code
    assert re.findall(r"(?m)^optran .*$", control) == [
        "optran 1 1 1 20n 1.5u 0", "optran 0 0 0 20n 1.5u 0", "optran 0 0 0 20n 3u 0",
        "optran 0 0 0 20n 1.5u 0"]
    assert re.findall(r"(?m)^option .*$", control) == ["option vntol=1e-3"]
    assert control.index("option vntol=1e-3") < control.index("optran 1 1 1 20n 1.5u 0")
    assert filter_split.operating_points() == [("20n", "1.5u"), ("20n", "1.5u"), ("20n", "3u"), ("20n", "1.5u")]
    assert filter_split.OPERATING_POINT_2M2 == ("20n", "1.5u")
    assert control.index("let setting = 48") < control.index("optran 0 0 0 20n 1.5u 0") < control.index(
        "wrdata ac_code48.txt")
    assert control.index("let setting = code") < control.index("alter v.xcutoff.vf2 dc = 0") < control.index(
        "optran 0 0 0 20n 3u 0") < control.index("ac dec 50 1k")
    # power at the operating point, before the analyses
    assert control.index("\n  op\n") < control.index("i(vddf)") < control.index("\nac ")
    assert "\ntran " not in control
    # the comparator's latch held in one state, in the filter deck alone
    assert re.search(r"(?m)^VCMP cmp 0 0$", deck.split(".control", 1)[0])
    assert "VCMP" not in filter_split.CIRCUIT_DECK.read_text() + filter_split.IM3_DECK.read_text()


def test_filter_deck_sets_code_48_then_the_code_read_back(tmp_path):
    # the deck's own code loops, run by ngspice on the held sources alone
    control = filter_split.AC_DECK.read_text().split(".control", 1)[1]
    loops = re.findall(r"(?ms)^(let setting = .*?^end)$", control)
    assert len(loops) == 2
    held = " ".join(instance(filter_split.CIRCUIT_DECK, "XHELD"))
    steps = [f"{loop}\nprint " + " ".join(f"@v.xheld.vk{bit}[dc]" for bit in range(7)) for loop in loops]
    deck = ("code loops\n.param vdd=1.2\n.csparam supply={vdd} code=45\n"
            + filter_split._held_logic(0) + f"\n{held}\n"
            + "".join(f"R{bit} k{bit} 0 1k\n" for bit in range(7))
            + ".control\nop\n" + "\n".join(steps) + "\n.endc\n.end\n")
    text = filter_split.simulate(deck, tmp_path, "loops")
    levels = [float(value) for value in re.findall(r"(?m)^@v\.xheld\.vk\d\[dc\] = (\S+)$", text)]
    assert levels == [0, 0, 0, 0, 1.2, 1.2, 0] + [1.2, 0, 1.2, 1.2, 0, 1.2, 0]


def test_bench_decks_include_files_that_exist():
    for deck in (filter_split.CALIBRATION_DECK, filter_split.SUPPLY_DECK, filter_split.CIRCUIT_DECK,
                 filter_split.AC_DECK, filter_split.IM3_DECK):
        for name in re.findall(r"(?m)^\.include (\S+)$", deck.read_text()):
            assert (deck.parent / name).is_file(), f"{deck.name} includes {name}"


def test_filter_deck_refuses_a_code_out_of_range(tmp_path):
    for code in (-1, 128):
        with pytest.raises(ValueError):
            filter_split.filter_deck("header.spice", "cells.spice", tmp_path, code)


CAPBANK = """* capbank
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
XCF TOP VG cap_cmim w=86.741u l=86.741u
XC0 TOP N0 cap_cmim w=7.43u l=7.43u
XM0 N0 C0 VG VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM1 N1 C1 VG VSS sg13_lv_nmos w=4u l=0.13u
+ as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2 N2 C2 VG VSS sg13_lv_nmos w=8u l=0.13u   ; a comment
XM3 N3 C3 VG VSS sg13_lv_nmos w=16u l=0.13u
XM4 N4 C4 VG VSS sg13_lv_nmos w=32u l=0.13u ng=2
XM5 N5 C5 VG VSS sg13_lv_nmos w=64u l=0.13u ng=4
XM6A N6 C6 VG VSS sg13_lv_nmos w=64u l=0.13u ng=4
XM6B N6 C6 VG VSS sg13_lv_nmos w=64u l=0.13u ng=4
.ends capbank
.subckt other A C0 C1 C2 C3 C4 C5 C6
XM9 A C0 A A sg13_lv_nmos w=99u l=0.13u
.ends other
"""


def test_code_load_sums_every_switch_of_eight_copies_into_a_device_a_bit():
    load = filter_split.code_load(CAPBANK).splitlines()
    assert [line.split()[2] for line in load] == [f"ccode{bit}" for bit in range(7)]
    assert load[1] == ("XLOAD1 vground ccode1 vground 0 sg13_lv_nmos l=0.13u "
                       "w=3.2e-05 ad=9.28e-12 as=9.28e-12 pd=6.864e-05 ps=6.864e-05 ng=8")
    assert load[2].endswith("ccode2 vground 0 sg13_lv_nmos l=0.13u w=6.4e-05 ng=8")
    # two devices of four fingers on C6, eight copies
    assert load[6].endswith("l=0.13u w=0.001024 ng=64")
    assert "w=99u" not in "\n".join(load) and "0.000792" not in "\n".join(load)


def test_code_load_keeps_the_width_of_each_bit_in_both_orders():
    swapped = CAPBANK.replace("XM6A N6 C6 VG VSS sg13_lv_nmos w=64u", "XM6A N6 C6 VG VSS sg13_lv_nmos w=32u")
    load = filter_split.code_load(swapped).splitlines()
    assert load[6].endswith("w=0.000768 ng=64")
    swapped = swapped.replace("XM5 N5 C5 VG VSS sg13_lv_nmos w=64u", "XM5 N5 C5 VG VSS sg13_lv_nmos w=640u")
    assert filter_split.code_load(swapped).splitlines()[5].endswith("w=0.00512 ng=32")


def test_code_load_refuses_switches_that_differ_in_length_or_parameters():
    with pytest.raises(filter_split.BenchError, match="code pin 6 differ"):
        filter_split.code_load(CAPBANK.replace("XM6B N6 C6 VG VSS sg13_lv_nmos w=64u l=0.13u",
                                               "XM6B N6 C6 VG VSS sg13_lv_nmos w=64u l=0.26u"))
    with pytest.raises(filter_split.BenchError, match="code pin 6 differ"):
        filter_split.code_load(CAPBANK.replace("XM6B N6 C6 VG VSS sg13_lv_nmos w=64u l=0.13u ng=4",
                                               "XM6B N6 C6 VG VSS sg13_lv_nmos w=64u l=0.13u ng=4 ad=1p"))
    with pytest.raises(filter_split.BenchError, match="not a number"):
        filter_split.code_load(CAPBANK.replace("w=16u", "w=u16"))


def test_spice_numbers_take_their_suffix():
    assert filter_split.spice_number("4.38u") == pytest.approx(4.38e-6)
    assert filter_split.spice_number("0.76p") == pytest.approx(0.76e-12)
    assert filter_split.spice_number("2MEG") == pytest.approx(2e6)
    assert filter_split.spice_number("3m") == pytest.approx(3e-3)
    assert filter_split.spice_number("1e-6") == pytest.approx(1e-6)
    for bad in ("", "u4", "1..2"):
        with pytest.raises(filter_split.BenchError):
            filter_split.spice_number(bad)


def test_code_load_needs_a_switch_on_every_code_pin():
    with pytest.raises(filter_split.BenchError, match="no switch"):
        filter_split.code_load(CAPBANK.replace("XM3 N3 C3", "XM3 N3 C2"))
    with pytest.raises(filter_split.BenchError, match="no subcircuit capbank"):
        filter_split.code_load(CAPBANK.replace("capbank", "bank"))


def test_calibration_deck_loads_the_code_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(CAPBANK)
    deck = filter_split.calibration_deck("header.spice", tmp_path / "cells.spice", tmp_path)
    load = deck[deck.index(".subckt code_load"):deck.index(".ends code_load")]
    assert load.split("\n")[0].split()[2:] == ["vground", *filter_split.CODE_NETS]
    assert len(re.findall(r"(?m)^XLOAD\d vground ccode\d vground 0 sg13_lv_nmos ", load)) == 7
    assert deck.index(".ends code_load") < deck.index(str(filter_split.CALIBRATION_DECK))
    assert "wrdata" not in deck and ".control" not in deck
    bench = filter_split.CALIBRATION_DECK.read_text()
    assert instance(filter_split.CALIBRATION_DECK, "XLOAD")[1:] == ["vground", *filter_split.CODE_NETS, "code_load"]
    # the loads after the calibration side, so that it draws as in purcal
    assert bench.index("\nXDUT ") < bench.index("\nXLOAD ")
    assert "set xtrtol=20" in bench
    assert "XFIL" not in bench
    logic = (tmp_path / "afc_logic.sp").read_text()
    assert "$ROOT" not in logic and str(ROOT / "build" / "logic" / "afc_cosim.so") in logic
    assert f'.include "{tmp_path / "afc_logic.sp"}"' in deck


# results

def test_code_margin_is_the_distance_to_the_nearer_rail():
    # post's, which filter_split takes
    assert filter_split.code_margin is post.code_margin
    assert [filter_split.code_margin(code) for code in (0, 8, 45, 63, 64, 100, 127)] == [
        0, 8, 45, 63, 63, 27, 0]
    for bad in (-1, 128, 45.0, "45", None):
        with pytest.raises(ValueError):
            filter_split.code_margin(bad)


def test_read_code_takes_only_whole_codes():
    assert filter_split.read_code(45.0, "log") == 45
    for bad in (45.5, -1.0, 128.0):
        with pytest.raises(filter_split.BenchError):
            filter_split.read_code(bad, "log")


def test_printed_takes_the_last_value_of_each_name():
    text = "code = 4.400000e+01\nivdd = -1e-3 from= 9.1e-06 to= 9.6e-06\ncode = 4.500000e+01\n"
    assert filter_split.printed(text, ["code"], "log") == {"code": 45.0}
    with pytest.raises(filter_split.BenchError, match="no line 'ivdd"):
        filter_split.printed(text, ["ivdd"], "log")
    with pytest.raises(filter_split.BenchError, match="not a number"):
        filter_split.printed("code = 4.5e+01x\n", ["code"], "log")


@pytest.mark.parametrize("line", [
    "Error: measure  ivdd  : no such vector",
    "doAnalyses: TRAN:  Timestep too small; time = 4.2e-07, timestep = 1.25e-20: trouble with node",
    "tran simulation(s) aborted",
    "Error on line 12 : xdut ... unknown subckt",
])
def test_a_failed_simulation_raises(line):
    with pytest.raises(filter_split.BenchError):
        filter_split.check_log(f"Circuit: * deck\n{line}\ncode = 45\n", "log")


def test_a_nonzero_exit_raises():
    with pytest.raises(filter_split.BenchError, match="exit code 1"):
        filter_split.check_log("code = 45\n", "log (exit code 1)", 1)


# the whole bench on recorded logs

CALIBRATION_LOG = """p_calibration_mw = 4.100000e-01
ron_r_replica = 8.200000e-03
cal_done_level = 1.000000e+00
cal_sat_level = 0.000000e+00
branch_err_mv = -4.300000e-01
code = 4.500000e+01
"""
FILTER_LOG = """p_filter_mw = 5.780000e+00
p_rest_mw = 4.000000e-01
ron_r_filter = 8.200000e-03
p_filter_lp_mw = 1.300000e+00
"""


# the first lines of a signoff header at a corner and in a mismatch sample
NOMINAL_HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1
"""
SAMPLE_HEADER = """* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.option seed=3
"""
SAMPLE_FILTER_LOG = """ron_r_filter = 8.200000e-03
"""


def header(folder, text=NOMINAL_HEADER):
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def bench_on(monkeypatch, tmp_path, calibration_log, filter_log=FILTER_LOG, header_text=NOMINAL_HEADER):
    shutil.copytree(CASES / "filter", tmp_path, dirs_exist_ok=True)
    decks = {}

    def simulate(deck, folder, name):
        decks[name] = deck
        return filter_split.check_log({"calibration": calibration_log, "filter": filter_log}[name], name)

    monkeypatch.setattr(filter_split, "simulate", simulate)
    (tmp_path / "cells.spice").write_text(CAPBANK)
    filter_split.run(tmp_path, header(tmp_path, header_text), tmp_path / "cells.spice")
    return decks


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_bench_prints_the_figures_of_both_netlists(monkeypatch, tmp_path, capsys):
    decks = bench_on(monkeypatch, tmp_path, CALIBRATION_LOG)
    printed = figures(capsys)
    assert printed["code"] == [45] and printed["code_margin"] == [45]
    assert printed["p_mw"] == pytest.approx([6.19])
    assert printed["p_lp_mw"] == pytest.approx([1.71])
    assert printed["lp_fc_err_fsel0_pct"] == pytest.approx([1.0], abs=0.15)
    assert printed["lp_fc_err_fsel16_pct"] == pytest.approx([-1.0], abs=0.15)
    assert printed["lp_fc_err_pct"] == pytest.approx([1.0, -1.0], abs=0.15)
    assert printed["lp_vin_fsel0_uvrms"] == pytest.approx([70e-3 * np.sqrt(280e3 - 20e3)], rel=1e-3)
    assert printed["lp_vin_uvrms"][1] == pytest.approx(80e-3 * np.sqrt(280e3 * (1 + 12 * 16 / 77) - 20e3),
                                                       rel=1e-3)
    assert printed["fc_err_2m2_pct"] == pytest.approx([1.2], abs=0.15)
    assert printed["fc_err_280k_pct"] == pytest.approx([-1.5], abs=0.15)
    assert printed["fc_err_pct"] == pytest.approx([1.2, -1.5], abs=0.15)
    assert printed["uncal_err_pct"] == pytest.approx([8.0], abs=0.15)
    assert printed["vin_uvrms"] == pytest.approx([60e-3 * np.sqrt(2.2e6 - 20e3)], rel=1e-3)
    freq = np.logspace(4, np.log10(30e6), 500)
    response = np.abs(butterworth(freq, 2.2e6 * 1.012))
    expected = 20 * np.log10(response[0]) - 20 * np.log10(np.abs(butterworth(np.array([8e6]), 2.2e6 * 1.012))[0])
    assert printed["atten_8m_db"] == pytest.approx([expected], abs=0.05)
    # the filter deck holds the code that the calibration deck read back
    assert re.search(r"(?m)^VK0 k0 0 \{1\*vdd\}$", decks["filter"])
    assert str(filter_split.CALIBRATION_DECK) in decks["calibration"]
    assert str(filter_split.AC_DECK) in decks["filter"]


def test_mismatch_sample_is_read_from_the_header(tmp_path):
    assert not filter_split.mismatch_sample(header(tmp_path))
    assert filter_split.mismatch_sample(header(tmp_path, SAMPLE_HEADER))
    with pytest.raises(filter_split.BenchError, match="no .lib section"):
        filter_split.mismatch_sample(header(tmp_path, "* tt\n.option seed=1\n"))


def test_sample_run_skips_power_and_full_power_noise(monkeypatch, tmp_path, capsys):
    (tmp_path / "noise_fsel44.txt").unlink(missing_ok=True)
    decks = bench_on(monkeypatch, tmp_path, CALIBRATION_LOG, SAMPLE_FILTER_LOG, SAMPLE_HEADER)
    printed = figures(capsys)
    assert "power_and_noise=0" in decks["filter"]
    assert "p_mw" not in printed and "p_lp_mw" not in printed and "vin_uvrms" not in printed
    assert printed["fc_err_2m2_pct"] == pytest.approx([1.2], abs=0.15)
    assert printed["uncal_err_pct"] == pytest.approx([8.0], abs=0.15)
    assert printed["lp_fc_err_pct"] == pytest.approx([1.0, -1.0], abs=0.15)
    assert printed["ron_r_filter"] == pytest.approx([8.2e-3])


def test_filter_deck_skips_the_unsampled_analyses_in_a_sample():
    control = filter_split.AC_DECK.read_text().split(".control", 1)[1]
    blocks = re.findall(r"(?ms)^if power_and_noise = 1\n(.*?)^end\n", control)
    skipped = [line.strip() for block in blocks for line in block.splitlines()
               if re.match(r"\s*(op|noise|ac)\b", line)]
    assert skipped == ["op", "noise v(outp,outn) vind dec 20 10k 3Meg", "op"]


def butterworth(freq, cutoff):
    response = 1.0
    for q in (0.5411961001, 1.3065629649):
        s = 1j * freq / cutoff
        response = response / (s**2 + s / q + 1.0)
    return response


def test_bench_code_margin_near_the_high_rail(monkeypatch, tmp_path, capsys):
    bench_on(monkeypatch, tmp_path, CALIBRATION_LOG.replace("4.500000e+01", "1.230000e+02"))
    printed = figures(capsys)
    assert printed["code"] == [123] and printed["code_margin"] == [4]


def test_bench_stops_when_calibration_never_finished(monkeypatch, tmp_path):
    with pytest.raises(filter_split.BenchError, match="CAL_DONE"):
        bench_on(monkeypatch, tmp_path, CALIBRATION_LOG.replace(
            "cal_done_level = 1.000000e+00", "cal_done_level = 0.000000e+00"))


def test_bench_stops_on_a_missing_figure(monkeypatch, tmp_path):
    with pytest.raises(filter_split.BenchError, match="p_filter_mw"):
        bench_on(monkeypatch, tmp_path, CALIBRATION_LOG, FILTER_LOG.replace("p_filter_mw", "p_other"))


def test_bench_stops_on_a_missing_response(monkeypatch, tmp_path):
    (tmp_path / "sub").mkdir()
    shutil.copytree(CASES / "filter", tmp_path / "sub", dirs_exist_ok=True)
    (tmp_path / "sub" / "ac_fsel0.txt").unlink()
    monkeypatch.setattr(filter_split, "simulate", lambda deck, folder, name: filter_split.check_log(
        {"calibration": CALIBRATION_LOG, "filter": FILTER_LOG}[name], name))
    (tmp_path / "cells.spice").write_text(CAPBANK)
    with pytest.raises(ValueError, match="cannot read"):
        filter_split.run(tmp_path / "sub", header(tmp_path), tmp_path / "cells.spice")


def test_bench_stops_on_a_dead_filter(monkeypatch, tmp_path):
    (tmp_path / "sub").mkdir()
    shutil.copytree(CASES / "filter", tmp_path / "sub", dirs_exist_ok=True)
    path = tmp_path / "sub" / "ac_code48.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "1.0e-2"
    path.write_text("\n".join([lines[0], " ".join(fields), *lines[2:]]) + "\n")
    monkeypatch.setattr(filter_split, "simulate", lambda deck, folder, name: filter_split.check_log(
        {"calibration": CALIBRATION_LOG, "filter": FILTER_LOG}[name], name))
    (tmp_path / "cells.spice").write_text(CAPBANK)
    with pytest.raises(filter_split.BenchError, match="ac_code48.txt: the gain"):
        filter_split.run(tmp_path / "sub", header(tmp_path), tmp_path / "cells.spice")


def test_main_needs_the_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        filter_split.main([])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SystemExit, match="no file"):
        filter_split.main(["im3"])
    with pytest.raises(SystemExit, match="usage"):
        filter_split.main(["noise"])


def test_filter_bench_lists_every_cell_of_its_decks():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "purcal.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "filter")
    assert bench["command"] == "python3 -m purcal.filter_split"
    used = set()
    for path in [*(ROOT / "design").glob("*.sp"), *(ROOT / "cells").glob("*.sp")]:
        text = re.sub(r"\n\+", " ", path.read_text())
        used |= {line.split()[-1] for line in text.splitlines()
                 if re.match(r"(?i)x\S*\s", line) and re.search(r"\ssg13g2_\w+\s*$", line)}
    used |= set(config["library"]["cells"])
    assert used <= set(bench["cell"]), f"add {sorted(used - set(bench['cell']))} to the filter bench's cell"


# im3

def test_im3_deck_starts_the_tones_after_the_power_up(tmp_path):
    deck = filter_split.im3_deck("header.spice", "cells.spice", tmp_path, 45)
    assert re.search(r"(?m)^VK0 k0 0 \{1\*vdd\}$", deck) and re.search(r"(?m)^VK1 k1 0 \{0\*vdd\}$", deck)
    assert str(filter_split.IM3_DECK) in deck
    bench = filter_split.IM3_DECK.read_text()
    assert re.search(r"(?m)^VT1 vt1 0 dc 0 sin\(0 0\.1 700k 1\.5u\)$", bench)
    assert re.search(r"(?m)^VT2 vind vt1 dc 0 sin\(0 0\.1 800k 1\.5u\)$", bench)
    stop = re.findall(r"(?m)^tran 5n (\S+) 0 5n$", bench)
    # full power, then the low-power tones at 300 and 400 kHz on the same calibration
    assert stop == ["14u", "14u"]
    assert re.search(r"(?m)^alter @vt1\[sin\] = \[ 0 0\.1 300k 1\.5u \]$", bench)
    assert re.search(r"(?m)^alter @vt2\[sin\] = \[ 0 0\.1 400k 1\.5u \]$", bench)
    assert "ac dec" not in bench and "afc_logic" not in bench
    start, length = filter_split.IM3_WINDOW_S
    assert start >= 1.5e-6 + 2e-6 and start + length <= filter_split.spice_number(stop[0]) * (1 + 1e-9)


def test_im3_bench_measures_the_window_after_calibration(monkeypatch, tmp_path, capsys):
    time = np.linspace(0, 14e-6, 2801)
    tone = lambda freq, amplitude: amplitude * np.sin(2 * np.pi * freq * (time - 1.5e-6)) * (time > 1.5e-6)
    vout = tone(700e3, 0.2) + tone(800e3, 0.19) + tone(900e3, 0.19e-3) + tone(600e3, 0.05e-3)
    decks = {}

    lp_vout = tone(300e3, 0.2) + tone(400e3, 0.2) + tone(500e3, 0.2e-4)

    def simulate(deck, folder, name):
        decks[name] = deck
        if name == "im3":
            for file, wave in (("im3.txt", vout), ("lp_im3.txt", lp_vout)):
                with open(Path(folder) / file, "w") as stream:
                    stream.write("time vout done_level\n")
                    for row in zip(time, wave, np.ones_like(time)):
                        stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return filter_split.check_log(CALIBRATION_LOG if name == "calibration" else "", name)

    monkeypatch.setattr(filter_split, "simulate", simulate)
    (tmp_path / "cells.spice").write_text(CAPBANK)
    filter_split.run_im3(tmp_path, "header.spice", tmp_path / "cells.spice")
    printed = figures(capsys)
    assert printed["code"] == [45]
    assert printed["im3_dbc"] == pytest.approx([20 * np.log10(0.19e-3 / 0.19)], abs=0.1)
    assert printed["lp_im3_dbc"] == pytest.approx([-80.0], abs=0.1)
    assert re.search(r"(?m)^VK0 k0 0 \{1\*vdd\}$", decks["im3"])


def test_im3_bench_stops_when_calibration_never_finished(monkeypatch, tmp_path):
    monkeypatch.setattr(filter_split, "simulate", lambda deck, folder, name: filter_split.check_log(
        CALIBRATION_LOG.replace("cal_done_level = 1.000000e+00", "cal_done_level = 0.000000e+00"), name))
    (tmp_path / "cells.spice").write_text(CAPBANK)
    with pytest.raises(filter_split.BenchError, match="CAL_DONE"):
        filter_split.run_im3(tmp_path, "header.spice", tmp_path / "cells.spice")


# ngspice in a relative folder

def test_simulate_runs_a_deck_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho half = $&v(b)\n.endc\n.end\n"
    text = filter_split.simulate(deck, "run", "divider")
    assert filter_split.printed(text, ["half"], "divider")["half"] == pytest.approx(0.75)


# operating point comparison of runs/oppoint

def test_oppoint_compare_lists_the_largest_differences_first(tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("compare", ROOT / "runs" / "oppoint" / "compare.py")
    compare = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(compare)
    # two operating points as ngspice's ASCII write gives them, typed in here
    for name, cmp, n0 in (("optran", "1.013790000e-07", "3.885320000e-01"),
                          ("gmin", "6.110050000e-01", "8.542420000e-02")):
        (tmp_path / f"{name}.raw").write_text(
            "Title: * two operating points\nDate: -\nPlotname: Operating Point\nFlags: real\n"
            "No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(vdd)\tvoltage\n"
            "\t1\tv(cmp)\tvoltage\n\t2\tv(n0)\tvoltage\nValues:\n"
            f" 0\t1.200000000e+00\n\t{cmp}\n\t{n0}\n")
    first, second = compare.read_raw(tmp_path / "optran.raw"), compare.read_raw(tmp_path / "gmin.raw")
    assert [name for name, _, _ in compare.differences(first, second)] == ["v(cmp)", "v(n0)", "v(vdd)"]
    assert first["v(n0)"] == pytest.approx(0.388532)
    # a value short
    (tmp_path / "short.raw").write_text((tmp_path / "gmin.raw").read_text().rsplit("\n\t", 1)[0] + "\n")
    with pytest.raises(ValueError, match="3 names and 2 values"):
        compare.read_raw(tmp_path / "short.raw")
