import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from purcal import gmid
from purcal.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "gmid"
ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5


# look-up on the hand-made table

def test_lookup_by_gm_id():
    point = gmid.lookup("nmos", "tt", 1.0, gm_id=17.5, table_dir=CASES)
    assert point.vgs == pytest.approx(0.35)
    assert point.id_per_w == pytest.approx(10 ** -5.5)
    assert point.gm_gds == pytest.approx(45.0)
    assert point.ft_hz == pytest.approx(10 ** 9.5)
    assert point.gm_id == pytest.approx(17.5)
    assert point.vdsat_est == pytest.approx(2 / 17.5)
    assert point.vdsat_model == pytest.approx(0.275)
    assert point.overdrive == pytest.approx(0.05)
    assert point.vdd == pytest.approx(1.2)


def test_lookup_uses_falling_side_of_gm_id():
    # 24.5 is also met at 0.09 V on the rising side, below the peak
    point = gmid.lookup("nmos", "tt", 1.0, gm_id=24.5, table_dir=CASES)
    assert point.vgs == pytest.approx(0.15)


def test_lookup_by_other_keys():
    assert gmid.lookup("nmos", "tt", 1.0, vgs=0.45, table_dir=CASES).gm_id == pytest.approx(12.5)
    by_current = gmid.lookup("nmos", "tt", 1.0, id_per_w=10 ** -6.5, table_dir=CASES)
    assert by_current.vgs == pytest.approx(0.25)
    by_overdrive = gmid.lookup("nmos", "tt", 1.0, overdrive=0.15, table_dir=CASES)
    assert by_overdrive.vgs == pytest.approx(0.45)


def test_lookup_selects_vds():
    low = gmid.lookup("nmos", "tt", 1.0, gm_id=17.5, vds=0.3, table_dir=CASES)
    half = gmid.lookup("nmos", "tt", 1.0, gm_id=17.5, vds="half", table_dir=CASES)
    assert low.gm_gds == pytest.approx(45.0)
    assert half.gm_gds == pytest.approx(90.0)
    assert half.vds == pytest.approx(0.6)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (dict(gm_id=26.0), "outside the table"),
        (dict(gm_id=4.0), "outside the table"),
        (dict(vgs=0.7), "outside the table"),
        (dict(gm_id=15.0, vgs=0.4), "exactly one"),
        (dict(), "exactly one"),
        (dict(gm_id=15.0, vds=0.5), "no sweep"),
        (dict(gm_id=15.0, vsb=0.4), "no sweep"),
    ],
)
def test_lookup_refuses(arguments, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.lookup("nmos", "tt", 1.0, table_dir=CASES, **arguments)


def test_lookup_refuses_untabulated_length():
    with pytest.raises(gmid.TableError, match="no sweep at L 0.5"):
        gmid.lookup("nmos", "tt", 0.5, gm_id=15.0, table_dir=CASES)


def test_missing_table_corner_or_device():
    with pytest.raises(gmid.TableError, match="no table for pmos"):
        gmid.lookup("pmos", "tt", 1.0, gm_id=15.0, table_dir=CASES)
    with pytest.raises(gmid.TableError, match="no table for nmos at corner 'fs_warm'"):
        gmid.lookup("nmos", "fs_warm", 1.0, gm_id=15.0, table_dir=CASES)
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.lookup("nfet", "tt", 1.0, gm_id=15.0, table_dir=CASES)


def replace_line(lines, old, new):
    return lines[:3] + [lines[3].replace(old, new)] + lines[4:]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:1], "no rows"),
        (lambda lines: [lines[0].replace("gm_id_per_v", "gmid")] + lines[1:], ":1: header"),
        (lambda lines: replace_line(lines, ",24,", ",nan,"), ":4: value is not finite"),
        (lambda lines: replace_line(lines, ",24,", ",2A,"), ":4: could not convert"),
        (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], ":4: 13 fields"),
        (lambda lines: [], ":1: header"),
    ],
)
def test_garbled_table(tmp_path, change, message):
    lines = (CASES / "nmos_tt.csv").read_text().splitlines()
    assert ",24," in lines[3]
    (tmp_path / "nmos_tt.csv").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(gmid.TableError, match=message):
        gmid.lookup("nmos", "tt", 1.0, gm_id=15.0, table_dir=tmp_path)


def test_query_command(capsys):
    assert gmid.main(["--tables", str(CASES), "query", "nmos", "tt", "1", "--gm-id", "17.5"]) == 0
    rows = capsys.readouterr().out.splitlines()[2:]
    assert [float(row.split()[0]) for row in rows] == [0.3, 0.6]
    assert [float(row.split()[1]) for row in rows] == [0.35, 0.35]
    assert [float(row.split()[4]) for row in rows] == [45, 90]


def test_query_command_fails_on_missing_table(capsys):
    assert gmid.main(["--tables", str(CASES), "query", "pmos", "tt", "1", "--gm-id", "15"]) == 1
    assert "no table for pmos" in capsys.readouterr().err
    assert gmid.main(["--tables", str(CASES), "headroom"]) == 1


# headroom on synthetic tables with known answers

THRESHOLD = {("nmos", "ss_cold"): 0.35, ("nmos", "ff_hot"): 0.20,
             ("pmos", "ss_cold"): 0.45, ("pmos", "ff_hot"): 0.25}
SUPPLY = {"ss_cold": 1.08, "ff_hot": 1.32}


def write_synthetic_tables(folder):
    # gm/ID = 30 - 25 VGS on every sweep, ID/W = 1 uA/um * exp(10 (VGS - VT)),
    # model VDSsat 0.1 V, gds/W 1 uS/um, so Ron x W/L is 1 Mohm um over L
    vgs = np.arange(0.0, 1.0001, 0.01)
    for (device, corner), vth in THRESHOLD.items():
        vdd = SUPPLY[corner]
        rows = []
        for length in gmid.LENGTHS_UM:
            for vds, vsb in gmid.SWEEPS[device]:
                vds = vdd / 2 if vds == "half" else vds
                for value in vgs:
                    gm_id = 30 - 25 * value
                    rows.append({
                        "length_um": length, "vds_v": vds, "vsb_v": vsb, "vgs_v": value,
                        "id_per_w_a_um": 1e-6 * np.exp(10 * (value - vth)),
                        "gm_id_per_v": gm_id, "gm_gds": 20.0, "ft_hz": 1e9, "vth_v": vth,
                        "vdsat_est_v": 2 / gm_id, "vdsat_model_v": 0.1,
                        "gds_per_w_s_um": 1e-6, "vdd_v": vdd, "temp_c": 27.0,
                    })
        gmid.write_table(folder / f"{device}_{corner}.csv", rows)


def test_headroom_known_answers(tmp_path, capsys):
    write_synthetic_tables(tmp_path)
    rows = {label.strip(): (cold, hot) for label, cold, hot in gmid.headroom(tmp_path)}
    expected = {
        "VDD": (1.08, 1.32),
        "pair VSG at gm/ID 15": (0.6, 0.6),
        "pair VSG at gm/ID 20": (0.4, 0.4),
        "tail VSD,sat at gm/ID 10 (L 0.5 um)": (0.2, 0.2),
        "margin at gm/ID 15": (-0.12, 0.12),
        "margin at gm/ID 20": (0.08, 0.32),
        "pair VSD, drain at 0.25 V, gm/ID 15": (0.75, 0.75),
        "pair saturation margin at gm/ID 15": (0.75 - 2 / 15, 0.75 - 2 / 15),
        "NMOS stage margin at 0.30 V over 50 mV": (0.05, 0.05),
        "PMOS source margin at 0.50 V over 50 mV": (0.33, 0.57),
        "overdrive VGS - VT at L 0.26 um": (0.68 - 0.35, 0.92 - 0.20),
        "Ron x W/L at L 0.26 um (kohm)": (1e3 / 0.26, 1e3 / 0.26),
        "drive VSG": (0.75, 0.55),
        "drive overdrive VSG - |VT|": (0.3, 0.3),
        "drive VSD,sat": (2 / 11.25, 2 / 16.25),
        "cascode VSD,sat": (2 / 15, 2 / 15),
        "margin, each over 50 mV": (
            0.58 - 2 / 11.25 - 2 / 15 - 0.1, 0.82 - 2 / 16.25 - 2 / 15 - 0.1),
        "drive gate VDD - VSG": (0.33, 0.77),
        "error amplifier limit VREF + |VTP| (L 1 um)": (0.85, 0.65),
        "error amplifier output margin": (0.52, -0.12),
    }
    for label, values in expected.items():
        assert rows[label] == pytest.approx(values, abs=2e-3), label
    assert gmid.main(["--tables", str(tmp_path), "headroom"]) == 0
    assert "-0.120" in capsys.readouterr().out


# ngspice

def test_corner_settings(tmp_path):
    header = tmp_path / "hot.spice"
    header.write_text("* corner hot\n.temp 105\n.param vdd=1.32\n")
    assert gmid.corner_settings(header) == (1.32, 105.0)
    header.write_text("* corner hot\n.temp 105\n")
    with pytest.raises(gmid.TableError, match="no .param vdd"):
        gmid.corner_settings(header)
    with pytest.raises(gmid.TableError, match="no corner header"):
        gmid.corner_settings(tmp_path / "missing.spice")


def test_sweep_fails_without_the_kit(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(
        "* corner tt\n"
        ".lib /nonexistent/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        ".temp 27\n.param vdd=1.2\n"
    )
    with pytest.raises(gmid.TableError, match="ngspice exited"):
        gmid.sweep("nmos", header, tmp_path / "work", lengths=(1.0,), sweeps=((0.3, 0.0),))


@pytest.fixture(scope="module")
def corner_headers():
    subprocess.run(["make", "-s", "-C", str(ROOT), "corners"], check=True)
    return ROOT / "build" / "corners"


def test_short_nmos_sweep(tmp_path, corner_headers):
    rows = gmid.sweep("nmos", corner_headers / "tt.spice", tmp_path, lengths=(1.0,),
                      sweeps=((0.3, 0.0),), vgs_step=0.01)
    vgs = np.array([row["vgs_v"] for row in rows])
    gm_id = np.array([row["gm_id_per_v"] for row in rows])
    assert vgs[-1] == pytest.approx(1.2)
    assert vgs.size > 100

    # weak inversion, well below VT, is bounded by 1/UT and far above strong inversion
    threshold = rows[0]["vth_v"]
    assert 0.15 < threshold < 0.5
    weak = gm_id[np.argmin(np.abs(vgs - (threshold - 0.15)))]
    thermal_voltage = BOLTZMANN_OVER_Q * (27 + 273.15)
    assert 20 < weak < 1 / thermal_voltage
    strong = gm_id[np.argmin(np.abs(vgs - (threshold + 0.4)))]
    assert 2 < strong < 8

    point = {key: rows[np.argmin(np.abs(vgs - 0.5))][key] for key in rows[0]}
    assert point["vdsat_est_v"] == pytest.approx(2 / point["gm_id_per_v"])
    assert point["gm_gds"] > 5


def test_ft_matches_ac(tmp_path, corner_headers):
    # fT of the table against gm and Cgg read from the gate and drain AC currents
    header = corner_headers / "ss_cold.spice"
    rows = gmid.sweep("pmos", header, tmp_path / "sweep", lengths=(1.0,),
                      sweeps=((0.54, 0.0),), vgs_step=0.01)
    row = min(rows, key=lambda row: abs(row["vgs_v"] - 0.5))
    assert row["vgs_v"] == pytest.approx(0.5)

    deck = tmp_path / "ft.sp"
    deck.write_text(
        "* fT of sg13_lv_pmos from AC currents\n"
        f".include {header}\n"
        "XM1 d g s s sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
        "Vs s 0 1.08\nVg s g dc 0.5 ac 1\nVd s d 0.54\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "ac lin 1 1meg 1meg\n"
        "let gm = abs(real(i(Vd)))\nlet cgg = abs(imag(i(Vg))) / (2 * pi * 1e6)\n"
        "wrdata ac.txt gm cgg\n.endc\n.end\n"
    )
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "spice"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    data = read_wrdata(tmp_path / "ac.txt")
    gm, gate = data["gm"][0].real, data["cgg"][0].real
    assert 5e-15 < gate < 100e-15
    assert gm == pytest.approx(row["gm_id_per_v"] * row["id_per_w_a_um"] * 5.0, rel=0.01)
    assert row["ft_hz"] == pytest.approx(gm / (2 * np.pi * gate), rel=0.02)
