"""gm/ID tables of the SG13G2 low-voltage MOS devices, swept in ngspice at the design corners."""

import argparse
import csv
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from purcal.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TABLE_DIR = BUILD / "gmid"
CORNER_DIR = BUILD / "corners"
SPICE_INIT_DIR = BUILD / "spice"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
VGS_STEP = 0.005
DIFFUSION_UM = 0.34

# Each sweep is (vds, vsb). "half" is VDD/2 of the corner. The NMOS switch sweep
# has its source at the 0.40 V common mode over a grounded bulk, and 10 mV across it.
SWEEPS = {
    "nmos": ((0.3, 0.0), ("half", 0.0), (0.01, 0.4)),
    "pmos": ((0.3, 0.0), ("half", 0.0)),
}

COLUMNS = (
    "length_um", "vds_v", "vsb_v", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gm_gds",
    "ft_hz", "vth_v", "vdsat_est_v", "vdsat_model_v", "gds_per_w_s_um", "vdd_v", "temp_c",
)
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
MATCH_V = 1e-3

# Below about 10 pA/um the cold corners are junction and gate leakage, where gm
# even turns negative, so those points are left out of the tables.
CURRENT_FLOOR_A_UM = 1e-11


class TableError(ValueError):
    pass


# corner header

def corner_settings(header):
    """VDD and temperature from a corner header (.param vdd=..., .temp ...)."""
    header = Path(header)
    if not header.is_file():
        raise TableError(f"{header}: no corner header (run make corners)")
    vdd = temp = None
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            temp = float(words[1])
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
            vdd = float(words[1][4:])
    if vdd is None or temp is None:
        raise TableError(f"{header}: no .param vdd or .temp line")
    return vdd, temp


# deck and sweep

def _instance(device, index):
    return f"n.xm{index}.n{DEVICES[device]}"


def write_deck(path, device, header, vdd, lengths, sweeps, vgs_step):
    model = DEVICES[device]
    lines = [f"* gm/ID sweep of {model}", f".include {Path(header).resolve()}"]

    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    for index, length in enumerate(lengths, start=1):
        lines.append(
            f"XM{index} d g s b {model} w={WIDTH_UM}u l={length}u "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
        )

    # PMOS voltages are written as magnitudes, source and bulk near VDD
    if device == "nmos":
        lines += ["Vbulk b 0 0", "Vsb s b 0", "Vgs g s 0", "Vds d s 0"]
    else:
        lines += [f"Vbulk b 0 {vdd}", "Vsb b s 0", "Vgs s g 0", "Vds s d 0"]

    vectors = []
    for index in range(1, len(lengths) + 1):
        vectors += [f"@{_instance(device, index)}[{name}]" for name in OPERATING_POINT]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for number, (vds, vsb) in enumerate(sweeps):
        lines += [
            f"alter Vds dc = {vds}",
            f"alter Vsb dc = {vsb}",
            f"dc Vgs 0 {vdd} {vgs_step}",
            f"wrdata sweep{number}.txt " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def _run_ngspice(deck):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SPICE_INIT_DIR))
    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
        capture_output=True, text=True,
    )
    (deck.parent / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TableError(f"{deck}: ngspice exited with {run.returncode}, see ngspice.log")
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise TableError(f"{deck}: {errors[0]}")


def _check_gm(path, vgs, ids, gm):
    # The model's gm must match the slope of its own current, which catches a
    # misread vector or sign before it reaches a table.
    slope = np.gradient(ids, vgs)
    used = slice(1, -1)
    mismatch = np.abs(slope[used] / gm[used] - 1.0)
    if np.median(mismatch) > 0.05:
        raise TableError(f"{path}: model gm differs from dID/dVGS by {np.median(mismatch):.1%}")


def sweep(device, header, workdir, lengths=LENGTHS_UM, sweeps=None, vgs_step=VGS_STEP):
    """Run the sweeps of one device at one corner and return the table rows."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r} (one of {', '.join(DEVICES)})")
    vdd, temp = corner_settings(header)
    sweeps = SWEEPS[device] if sweeps is None else sweeps
    resolved = [(vdd / 2 if vds == "half" else float(vds), float(vsb)) for vds, vsb in sweeps]

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("sweep*.txt"):
        stale.unlink()
    deck = workdir / "sweep.sp"
    write_deck(deck, device, header, vdd, lengths, resolved, vgs_step)
    _run_ngspice(deck)

    expected_points = int(round(vdd / vgs_step)) + 1
    rows = []
    for number, (vds, vsb) in enumerate(resolved):
        path = workdir / f"sweep{number}.txt"
        data = read_wrdata(path)
        vgs = data.scale
        if vgs.size != expected_points or abs(vgs[-1] - vdd) > 1e-9:
            raise TableError(f"{path}: {vgs.size} points to {vgs[-1]:g} V, "
                             f"expected {expected_points} to {vdd:g} V")
        for index, length in enumerate(lengths, start=1):
            instance = _instance(device, index)
            value = {name: data[f"@{instance}[{name}]"] for name in OPERATING_POINT}
            above = np.nonzero(value["ids"] / WIDTH_UM >= CURRENT_FLOOR_A_UM)[0]
            if above.size < 10 or np.any(np.diff(above) != 1) or above[-1] != vgs.size - 1:
                raise TableError(f"{path}: {instance} does not rise steadily above "
                                 f"{CURRENT_FLOOR_A_UM:g} A/um")
            value = {name: values[above] for name, values in value.items()}
            swept = vgs[above]
            ids = value["ids"]
            if np.any(value["gm"] <= 0) or np.any(value["gds"] <= 0):
                raise TableError(f"{path}: {instance} has gm or gds <= 0")
            _check_gm(path, swept, ids, value["gm"])
            gate = value["cgg"] + value["cgsol"] + value["cgdol"]
            gm_id = value["gm"] / ids
            for point in range(swept.size):
                rows.append({
                    "length_um": length, "vds_v": vds, "vsb_v": vsb, "vgs_v": swept[point],
                    "id_per_w_a_um": ids[point] / WIDTH_UM,
                    "gm_id_per_v": gm_id[point],
                    "gm_gds": value["gm"][point] / value["gds"][point],
                    "ft_hz": value["gm"][point] / (2 * np.pi * gate[point]),
                    "vth_v": value["vth"][point],
                    "vdsat_est_v": 2.0 / gm_id[point],
                    "vdsat_model_v": value["vdss"][point],
                    "gds_per_w_s_um": value["gds"][point] / WIDTH_UM,
                    "vdd_v": vdd, "temp_c": temp,
                })
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(f"{row[name]:.6g}" for name in COLUMNS)


def build(devices=tuple(DEVICES), corners=CORNERS, table_dir=TABLE_DIR, corner_dir=CORNER_DIR):
    for corner in corners:
        for device in devices:
            rows = sweep(device, Path(corner_dir) / f"{corner}.spice",
                         Path(table_dir) / "work" / f"{device}_{corner}")
            write_table(Path(table_dir) / f"{device}_{corner}.csv", rows)
            print(f"{device}_{corner}.csv: {len(rows)} rows")


# tables and look-up

def load_table(device, corner, table_dir=TABLE_DIR):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r} (one of {', '.join(DEVICES)})")
    path = Path(table_dir) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise TableError(f"{path}: no table for {device} at corner {corner!r} (run make gmid)")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}:1: header is not {','.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(field) for field in row]
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
            if not all(np.isfinite(values)):
                raise TableError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}, path


@dataclass(frozen=True)
class Point:
    vgs: float
    vds: float
    vsb: float
    id_per_w: float
    gm_id: float
    gm_gds: float
    ft_hz: float
    vth: float
    vdsat_est: float
    vdsat_model: float
    gds_per_w: float
    vdd: float

    @property
    def overdrive(self):
        return self.vgs - self.vth


def _curve(table, path, length_um, vds, vsb):
    vdd = table["vdd_v"][0]
    vds = vdd / 2 if vds == "half" else float(vds)
    select = (
        (np.abs(table["length_um"] - length_um) < 1e-6)
        & (np.abs(table["vds_v"] - vds) < MATCH_V)
        & (np.abs(table["vsb_v"] - vsb) < MATCH_V)
    )
    if not np.any(select):
        choices = sorted({(length, round(d, 4), round(b, 4)) for length, d, b in zip(
            table["length_um"], table["vds_v"], table["vsb_v"])})
        raise TableError(f"{path}: no sweep at L {length_um} um, VDS {vds:g} V, "
                         f"VSB {vsb:g} V (has L, VDS, VSB: {choices})")
    curve = {name: values[select] for name, values in table.items()}
    if np.any(np.diff(curve["vgs_v"]) <= 0):
        raise TableError(f"{path}: VGS is not increasing at L {length_um} um, VDS {vds:g} V")
    return curve


def _falling_tail(values):
    start = values.size - 1
    while start > 0 and values[start - 1] > values[start]:
        start -= 1
    return start


def _solve_vgs(curve, path, key, target):
    vgs = curve["vgs_v"]
    if key == "vgs":
        x, y = vgs, vgs
    elif key == "overdrive":
        x, y = vgs - curve["vth_v"], vgs
    elif key == "gm_id":
        # Only the falling side of gm/ID, from weak inversion up, is single-valued.
        start = _falling_tail(curve["gm_id_per_v"])
        x, y = curve["gm_id_per_v"][start:][::-1], vgs[start:][::-1]
    elif key == "id_per_w":
        start = _falling_tail(curve["gm_id_per_v"])
        x, y = np.log(curve["id_per_w_a_um"][start:]), vgs[start:]
        target = np.log(target) if target > 0 else -np.inf
    else:
        raise TableError(f"unknown look-up key {key!r}")
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise TableError(f"{path}: {key} is not monotonic along VGS")
    if not x[0] <= target <= x[-1]:
        low, high = (np.exp([x[0], x[-1]]) if key == "id_per_w" else (x[0], x[-1]))
        raise TableError(f"{path}: {key} outside the table ({low:.4g} to {high:.4g})")
    return float(np.interp(target, x, y))


def lookup(device, corner, length_um, *, gm_id=None, vgs=None, id_per_w=None,
           overdrive=None, vds=0.3, vsb=0.0, table_dir=TABLE_DIR):
    """Interpolate one bias point from exactly one of gm_id, vgs, id_per_w (A/um) or overdrive.

    PMOS voltages are magnitudes (VSG, VSD, VBS). vds is in volts, or "half" for VDD/2.
    """
    keys = {"gm_id": gm_id, "vgs": vgs, "id_per_w": id_per_w, "overdrive": overdrive}
    given = {key: value for key, value in keys.items() if value is not None}
    if len(given) != 1:
        raise TableError(f"give exactly one of {', '.join(keys)}, got {sorted(given) or 'none'}")
    (key, target), = given.items()
    table, path = load_table(device, corner, table_dir)
    curve = _curve(table, path, length_um, vds, vsb)
    point_vgs = _solve_vgs(curve, path, key, float(target))

    vgs_grid = curve["vgs_v"]

    def at(name, log=False):
        values = np.log(curve[name]) if log else curve[name]
        value = float(np.interp(point_vgs, vgs_grid, values))
        return float(np.exp(value)) if log else value

    gm_id_at = at("gm_id_per_v")
    return Point(
        vgs=point_vgs, vds=float(curve["vds_v"][0]), vsb=float(curve["vsb_v"][0]),
        id_per_w=at("id_per_w_a_um", log=True), gm_id=gm_id_at,
        gm_gds=at("gm_gds"), ft_hz=at("ft_hz", log=True), vth=at("vth_v"),
        vdsat_est=2.0 / gm_id_at, vdsat_model=at("vdsat_model_v"),
        gds_per_w=at("gds_per_w_s_um", log=True), vdd=float(curve["vdd_v"][0]),
    )


def sweeps_in_table(device, corner, table_dir=TABLE_DIR):
    """The (length, vds, vsb) combinations that a table holds."""
    table, _ = load_table(device, corner, table_dir)
    return sorted({(float(length), round(float(vds), 4), round(float(vsb), 4))
                   for length, vds, vsb in zip(table["length_um"], table["vds_v"],
                                               table["vsb_v"])})


# headroom

VREF = 0.40
OTA_SWING = 0.10
OTA_LOAD_DRAIN = 0.25
SATURATION_MARGIN = 0.05
MIRROR_TOP = 0.50
MIRROR_OVERDRIVE = 0.30
HEADROOM_CORNERS = ("ss_cold", "ff_hot")

INPUT_LENGTH, INPUT_GM_ID = 1.0, (15.0, 20.0)
TAIL_LENGTH, TAIL_GM_ID = 0.5, 10.0
OUTPUT_LENGTH, OUTPUT_GM_ID = 0.5, 10.0
SWITCH_LENGTHS = (0.13, 0.26, 0.5)
DRIVE_LENGTH = 2.0
CASCODE_LENGTH, CASCODE_GM_ID = 0.5, 15.0


def saturation_voltage(point):
    """The larger of 2/(gm/ID) and the model's VDSsat.

    2/(gm/ID) is the square-law figure and reads low in weak inversion, where the
    current needs about four thermal voltages, and the model's VDSsat reads low
    in strong inversion, so headroom takes the larger of the two.
    """
    return max(point.vdsat_est, point.vdsat_model)


def headroom(table_dir=TABLE_DIR):
    """Rows of (label, value at ss_cold, value at ff_hot) for the headroom table."""
    columns = {}
    for corner in HEADROOM_CORNERS:
        def find(device, length, vds, vsb=0.0, **key):
            return lookup(device, corner, length, vds=vds, vsb=vsb, table_dir=table_dir, **key)

        values = {}
        vdd = find("pmos", INPUT_LENGTH, 0.3, gm_id=INPUT_GM_ID[0]).vdd
        values["vdd"] = vdd

        # input pairs of the OTA, comparator and error amplifier
        tail = find("pmos", TAIL_LENGTH, 0.3, gm_id=TAIL_GM_ID)
        values["tail_vdsat"] = saturation_voltage(tail)
        values["input_room"] = vdd - VREF
        for gm_id in INPUT_GM_ID:
            pair = find("pmos", INPUT_LENGTH, "half", gm_id=gm_id)
            values[f"pair_vsg_{gm_id:g}"] = pair.vgs
            values[f"pair_margin_{gm_id:g}"] = vdd - VREF - pair.vgs - values["tail_vdsat"]
            values[f"pair_vsd_{gm_id:g}"] = VREF + pair.vgs - OTA_LOAD_DRAIN
            values[f"pair_vdsat_{gm_id:g}"] = saturation_voltage(pair)
            values[f"pair_sat_margin_{gm_id:g}"] = (
                values[f"pair_vsd_{gm_id:g}"] - values[f"pair_vdsat_{gm_id:g}"])
        input_vth = find("pmos", INPUT_LENGTH, "half", gm_id=INPUT_GM_ID[0]).vth
        values["ea_limit"] = VREF + input_vth

        # OTA output at VREF +- 0.1 V
        stage = find("nmos", OUTPUT_LENGTH, 0.3, gm_id=OUTPUT_GM_ID)
        source = find("pmos", OUTPUT_LENGTH, "half", gm_id=OUTPUT_GM_ID)
        values["stage_vdsat"] = saturation_voltage(stage)
        values["stage_margin"] = VREF - OTA_SWING - values["stage_vdsat"] - SATURATION_MARGIN
        values["source_vdsat"] = saturation_voltage(source)
        values["source_margin"] = (
            vdd - VREF - OTA_SWING - values["source_vdsat"] - SATURATION_MARGIN)

        # array switches, source at VREF over a grounded bulk, gate at VDD
        for length in SWITCH_LENGTHS:
            switch = find("nmos", length, 0.01, vsb=VREF, vgs=vdd - VREF)
            values[f"switch_vth_{length:g}"] = switch.vth
            values[f"switch_overdrive_{length:g}"] = switch.overdrive
            values[f"switch_ron_{length:g}"] = 1e-3 / (switch.gds_per_w * length)

        columns[corner] = values

    # mirror: drive set to 0.3 V overdrive at ss_cold, same current density at ff_hot
    drive_cold = lookup("pmos", "ss_cold", DRIVE_LENGTH, overdrive=MIRROR_OVERDRIVE,
                        vds=0.3, table_dir=table_dir)
    for corner in HEADROOM_CORNERS:
        values = columns[corner]
        drive = drive_cold if corner == "ss_cold" else lookup(
            "pmos", corner, DRIVE_LENGTH, id_per_w=drive_cold.id_per_w, vds=0.3,
            table_dir=table_dir)
        cascode = lookup("pmos", corner, CASCODE_LENGTH, gm_id=CASCODE_GM_ID, vds=0.3,
                         table_dir=table_dir)
        values["drive_id_per_w"] = drive.id_per_w * 1e6
        values["drive_vsg"] = drive.vgs
        values["drive_overdrive"] = drive.overdrive
        values["drive_vdsat"] = saturation_voltage(drive)
        values["cascode_vdsat"] = saturation_voltage(cascode)
        values["mirror_room"] = values["vdd"] - MIRROR_TOP
        values["mirror_margin"] = (values["mirror_room"] - values["drive_vdsat"]
                                   - values["cascode_vdsat"] - 2 * SATURATION_MARGIN)
        values["drive_gate"] = values["vdd"] - drive.vgs
        values["ea_output_margin"] = values["ea_limit"] - values["drive_gate"]

    low, high = INPUT_GM_ID
    layout = [
        ("VDD", "vdd"),
        (f"OTA, comparator and error amplifier input pairs at {VREF:.2f} V "
         f"(PMOS, L {INPUT_LENGTH:g} um, bulk at source)", None),
        (f"  pair VSG at gm/ID {low:g}", f"pair_vsg_{low:g}"),
        (f"  pair VSG at gm/ID {high:g}", f"pair_vsg_{high:g}"),
        (f"  tail VSD,sat at gm/ID {TAIL_GM_ID:g} (L {TAIL_LENGTH:g} um)", "tail_vdsat"),
        (f"  room VDD - {VREF:.2f}", "input_room"),
        (f"  margin at gm/ID {low:g}", f"pair_margin_{low:g}"),
        (f"  margin at gm/ID {high:g}", f"pair_margin_{high:g}"),
        (f"  pair VSD, drain at {OTA_LOAD_DRAIN:.2f} V, gm/ID {low:g}", f"pair_vsd_{low:g}"),
        (f"  pair VSD,sat at gm/ID {low:g}", f"pair_vdsat_{low:g}"),
        (f"  pair saturation margin at gm/ID {low:g}", f"pair_sat_margin_{low:g}"),
        (f"  pair saturation margin at gm/ID {high:g}", f"pair_sat_margin_{high:g}"),
        (f"OTA output at {VREF:.2f} +- {OTA_SWING:.2f} V (L {OUTPUT_LENGTH:g} um, "
         f"gm/ID {OUTPUT_GM_ID:g})", None),
        ("  NMOS stage VDS,sat", "stage_vdsat"),
        (f"  NMOS stage margin at {VREF - OTA_SWING:.2f} V over {SATURATION_MARGIN * 1e3:.0f} mV",
         "stage_margin"),
        ("  PMOS source VSD,sat", "source_vdsat"),
        (f"  PMOS source margin at {VREF + OTA_SWING:.2f} V over "
         f"{SATURATION_MARGIN * 1e3:.0f} mV", "source_margin"),
        (f"Array switches (NMOS, source at {VREF:.2f} V, bulk at VSS, gate at VDD)", None),
    ]
    for length in SWITCH_LENGTHS:
        layout += [
            (f"  VT at L {length:g} um", f"switch_vth_{length:g}"),
            (f"  overdrive VGS - VT at L {length:g} um", f"switch_overdrive_{length:g}"),
            (f"  Ron x W/L at L {length:g} um (kohm)", f"switch_ron_{length:g}"),
        ]
    layout += [
        (f"Mirror (drive L {DRIVE_LENGTH:g} um at {MIRROR_OVERDRIVE:.1f} V overdrive at ss_cold, "
         f"cascode L {CASCODE_LENGTH:g} um at gm/ID {CASCODE_GM_ID:g})", None),
        ("  drive ID/W (uA/um)", "drive_id_per_w"),
        ("  drive VSG", "drive_vsg"),
        ("  drive overdrive VSG - |VT|", "drive_overdrive"),
        ("  drive VSD,sat", "drive_vdsat"),
        ("  cascode VSD,sat", "cascode_vdsat"),
        (f"  room VDD - {MIRROR_TOP:.2f}", "mirror_room"),
        (f"  margin, each over {SATURATION_MARGIN * 1e3:.0f} mV", "mirror_margin"),
        ("  drive gate VDD - VSG", "drive_gate"),
        (f"  error amplifier limit VREF + |VTP| (L {INPUT_LENGTH:g} um)", "ea_limit"),
        ("  error amplifier output margin", "ea_output_margin"),
    ]
    rows = []
    for label, key in layout:
        if key is None:
            rows.append((label, None, None))
        else:
            rows.append((label, *(columns[corner][key] for corner in HEADROOM_CORNERS)))
    return rows


def format_headroom(rows):
    width = max(len(label) for label, cold, _ in rows if cold is not None) + 2
    lines = [f"{'Headroom (V unless noted)':<{width}}{'ss_cold':>9}{'ff_hot':>9}"]
    for label, cold, hot in rows:
        if cold is None:
            lines.append(label)
        else:
            lines.append(f"{label:<{width}}{cold:>9.3f}{hot:>9.3f}")
    lines += [
        "",
        "VDS,sat is the larger of 2/(gm/ID) and the model's VDSsat. PMOS values are",
        "magnitudes. Pairs and the output PMOS use the VDD/2 sweep, the others 0.3 V,",
        "the switches 10 mV. A negative margin is a violation.",
    ]
    return "\n".join(lines)


# command line

def _print_points(device, corner, length, key, value, vds_choices, vsb, table_dir):
    header = ("VDS", "VGS", "ID/W uA/um", "gm/ID", "gm/gds", "fT GHz", "VT", "2/(gm/ID)",
              "VDSsat")
    print(f"{device} {corner} L {length:g} um, {key} {value:g}, VSB {vsb:g} V"
          + (" (PMOS magnitudes)" if device == "pmos" else ""))
    print("".join(f"{name:>11}" for name in header))
    for vds in vds_choices:
        point = lookup(device, corner, length, vds=vds, vsb=vsb, table_dir=table_dir,
                       **{key: value})
        fields = (point.vds, point.vgs, point.id_per_w * 1e6, point.gm_id, point.gm_gds,
                  point.ft_hz * 1e-9, point.vth, point.vdsat_est, point.vdsat_model)
        print("".join(f"{field:>11.4g}" for field in fields))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m purcal.gmid")
    parser.add_argument("--tables", type=Path, default=TABLE_DIR, help="table folder")
    commands = parser.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="sweep the devices and write the tables")
    build_command.add_argument("--corners", nargs="+", default=list(CORNERS))
    build_command.add_argument("--corner-dir", type=Path, default=CORNER_DIR)

    query = commands.add_parser("query", help="interpolate one bias point")
    query.add_argument("device", choices=sorted(DEVICES))
    query.add_argument("corner")
    query.add_argument("length_um", type=float)
    keys = query.add_mutually_exclusive_group(required=True)
    keys.add_argument("--gm-id", type=float)
    keys.add_argument("--vgs", type=float)
    keys.add_argument("--id-per-w", type=float, help="A/um")
    keys.add_argument("--overdrive", type=float)
    query.add_argument("--vds", help="volts or 'half'; every tabulated VDS if left out")
    query.add_argument("--vsb", type=float, default=0.0)

    commands.add_parser("headroom", help="print the headroom table")

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(corners=args.corners, table_dir=args.tables, corner_dir=args.corner_dir)
        elif args.command == "query":
            key, value = next((key, value) for key in ("gm_id", "vgs", "id_per_w", "overdrive")
                              if (value := getattr(args, key)) is not None)
            if args.vds is None:
                vds_choices = sorted({vds for length, vds, vsb in
                                      sweeps_in_table(args.device, args.corner, args.tables)
                                      if abs(length - args.length_um) < 1e-6
                                      and abs(vsb - args.vsb) < MATCH_V})
                if not vds_choices:
                    raise TableError(f"no sweep at L {args.length_um:g} um, VSB {args.vsb:g} V")
            else:
                vds_choices = [args.vds if args.vds == "half" else float(args.vds)]
            _print_points(args.device, args.corner, args.length_um, key, value, vds_choices,
                          args.vsb, args.tables)
        else:
            print(format_headroom(headroom(args.tables)))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
