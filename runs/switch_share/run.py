"""Shares of the 2.2 MHz cutoff at a held code: capbank switches' Ron and the series lead resistor.

usage: python3 runs/switch_share/run.py SIMFOLDER   (from the project's root)

SIMFOLDER is the run folder of one filter bench run of signoff sim (it holds header.spice,
cells.spice with the extracted capbank, and command.log with the calibrated code). The filter
deck of the bench (purcal/filter_split.py) is run again there at that code, four ways:
  as built;
  every capbank NMOS switch four times as wide (w, junction areas and perimeters), so that its
  Ron falls to a quarter, and the share of the whole Ron is 4/3 of the change;
  the 58 Ohm phase-lead resistors of the integrators shorted by 0 V sources;
  a resistor of its own Ron in series with the unit side of every capbank switch finger, so
  that every bit's Ron doubles and the change is the whole Ron share.
The wider switches also add junction and channel capacitance at VG and on the units' nodes,
which the 4/3 split counts as Ron. The series resistors add no capacitance.

The Ron of each finger is taken from a DC deck of the capbank's fingers alone at the corner,
gate at VDD and both channel ends at 0.40 V with 1 mV between them. Ron x C is printed for
every bit, with C the bit's units at 90 fF each.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "switch_width"))

from purcal import filter_split, measure, post  # noqa: E402
from purcal.spicedata import read_wrdata  # noqa: E402
from widen import widen  # noqa: E402

WIDER = 4
VIRTUAL_GROUND = 0.40
RON_STEP = 1e-3
UNIT_FARADS = 90e-15

CASES = ("as built", f"switches {WIDER}x wide", "lead resistors shorted", "switch Ron doubled")


def capbank_block(cells_text):
    found = filter_split.CAPBANK_SUBCKT.search(cells_text)
    if not found:
        raise SystemExit("cells.spice has no subcircuit capbank")
    if re.search(r"(?m)^\s*\+", found.group(0)):
        raise SystemExit("cells.spice: the capbank has continued lines")
    return found.group(0)


def widened(cells_text):
    """cells_text with every NMOS of its capbank widened WIDER times (runs/switch_width/widen.py)."""
    block = capbank_block(cells_text)
    return cells_text.replace(block, "\n".join(widen(line, WIDER) for line in block.splitlines()))


def switch_fingers(block):
    """name: (bit, unit-side pin index, words) for every switch finger of the capbank."""
    fingers = {}
    for bit, words in filter_split.capbank_switches(block):
        if (words[1] == "VG") == (words[3] == "VG"):
            raise SystemExit(f"capbank: {words[0]} is not a code switch between VG and a unit")
        fingers[words[0]] = (bit, 3 if words[1] == "VG" else 1, words)
    return fingers


def finger_deck(header, fingers):
    lines = ["* capbank switch fingers alone: gate at VDD, channel at the virtual ground",
             f'.include "{header}"',
             "VGATE gate 0 {vdd}",
             f"VVG vg 0 {VIRTUAL_GROUND}"]
    control = []
    for name, (_, unit, words) in fingers.items():
        node = f"u{name}".lower()
        terminals = [words[1], "gate", words[3]]
        terminals[unit - 1] = node
        terminals[3 - unit] = "vg"
        lines.append(f"V{node} {node} 0 {VIRTUAL_GROUND + RON_STEP}")
        lines.append(f"{name} {' '.join(terminals)} 0 {' '.join(words[5:])}")
        control.append(f"let ron_{name.lower()} = {RON_STEP}/(-i(v{node}))")
    names = " ".join(f"ron_{name.lower()}" for name in fingers)
    return "\n".join(lines + [".control", "op"] + control + [f"print {names}", ".endc", ".end", ""])


def finger_ron(header, fingers, folder):
    log = filter_split.simulate(finger_deck(header, fingers), folder, "fingers")
    values = filter_split.printed(log, [f"ron_{name.lower()}" for name in fingers], folder / "fingers.log")
    ron = {name: values[f"ron_{name.lower()}"] for name in fingers}
    if min(ron.values()) <= 0:
        raise SystemExit(f"{folder / 'fingers.log'}: a finger has no positive Ron")
    return ron


def ron_doubled(cells_text, fingers, ron):
    """cells_text with a resistor of its own Ron between every capbank finger and its unit."""
    block = capbank_block(cells_text)
    lines = []
    for line in block.splitlines():
        words = line.split()
        if words and words[0] in fingers:
            unit = fingers[words[0]][1]
            node = f"{words[0]}_unit"
            lines.append(f"R{words[0]} {words[unit]} {node} {ron[words[0]]:.6g}")
            words[unit] = node
            line = " ".join(words)
        lines.append(line)
    return cells_text.replace(block, "\n".join(lines))


def time_constants(block, fingers, ron):
    """bit: (fingers, Ron of the bit, units) for every bit."""
    units = {}
    for line in block.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            for node in {words[1], words[2]}:
                units[node] = units.get(node, 0) + 1
    bits = {}
    for name, (bit, unit, words) in fingers.items():
        count, conductance, nodes = bits.get(bit, (0, 0.0, set()))
        bits[bit] = (count + 1, conductance + 1 / ron[name], nodes | {words[unit]})
    return {bit: (count, 1 / conductance, sum(units.get(node, 0) for node in nodes))
            for bit, (count, conductance, nodes) in sorted(bits.items())}


def no_lead(deck, folder):
    integrator = (filter_split.ROOT / "design" / "integrator.sp").read_text()
    shorted = re.sub(r"(?m)^XRS([PN]) (\S+) (\S+) VSS rppd .*$", r"VRS\1 \2 \3 0", integrator)
    if shorted.count("\nVRS") != 2:
        raise SystemExit("design/integrator.sp: the two lead resistors were not found")
    copy = Path(folder) / "integrator_no_lead.sp"
    copy.write_text(shorted)
    return deck.replace(f'.include "{filter_split.ROOT / "design" / "integrator.sp"}"', f'.include "{copy}"')


def cutoff(folder):
    data = read_wrdata(Path(folder) / "ac_fsel44.txt")
    return measure.cutoff_error_pct(measure.cutoff_hz(data.scale, data["h"]), post.FSEL_2M2)


def prepared(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((filter_split.ROOT / "build" / "spice" / ".spiceinit").read_text())
    return folder


def main(sim):
    sim = Path(sim).resolve()
    code = int(re.search(r"(?m)^code = (\d+)", (sim / "command.log").read_text()).group(1))
    header, cells = sim / "header.spice", sim / "cells.spice"
    block = capbank_block(cells.read_text())
    fingers = switch_fingers(block)

    # Ron of every finger at the corner
    ron = finger_ron(header, fingers, prepared(sim / "switch_share" / "fingers"))
    for bit, (count, bit_ron, units) in time_constants(block, fingers, ron).items():
        state = "on" if (code >> bit) & 1 else "off"
        print(f"bit {bit} ({state}): fingers {count}, Ron {bit_ron:.1f} Ohm, units {units}, "
              f"Ron x C {bit_ron * units * UNIT_FARADS * 1e9:.4f} ns", flush=True)

    # filter deck at the held code
    results = {}
    for case in CASES:
        folder = prepared(sim / "switch_share" / case.replace(" ", "_"))
        netlist = cells
        if case.startswith("switches"):
            netlist = folder / "cells.spice"
            netlist.write_text(widened(cells.read_text()))
        elif case.endswith("doubled"):
            netlist = folder / "cells.spice"
            netlist.write_text(ron_doubled(cells.read_text(), fingers, ron))
        deck = filter_split.filter_deck(header, netlist, folder, code)
        if case.startswith("lead"):
            deck = no_lead(deck, folder)
        filter_split.simulate(deck, folder, "filter")
        results[case] = cutoff(folder)
        print(f"{case}: code {code}, 2.2 MHz cutoff error {results[case]:+.3f} %", flush=True)

    built = results["as built"]
    wide = (results[f"switches {WIDER}x wide"] - built) * WIDER / (WIDER - 1)
    print(f"capbank switches' Ron, share of the 2.2 MHz cutoff: {results['switch Ron doubled'] - built:+.3f} %")
    print(f"capbank switches {WIDER}x wide, 4/3 of the change, sign reversed: {-wide:+.3f} %")
    print(f"phase-lead resistors, share of the 2.2 MHz cutoff: {built - results['lead resistors shorted']:+.3f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
