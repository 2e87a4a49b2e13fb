"""Shares of the 2.2 MHz cutoff at a held code: capbank switches' Ron and the series lead resistor.

usage: python3 runs/switch_share/run.py SIMFOLDER   (from the project's root)

SIMFOLDER is the run folder of one filter bench run of signoff sim (it holds header.spice,
cells.spice with the extracted capbank, and command.log with the calibrated code). The filter
deck of the bench (purcal/filter_split.py) is run again there at that code, three ways:
  as built;
  every capbank NMOS switch four times as wide (w, junction areas and perimeters), so that its
  Ron falls to a quarter, and the share of the whole Ron is 4/3 of the change;
  the 58 Ohm phase-lead resistors of the integrators shorted by 0 V sources.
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


def widened(cells_text):
    """cells_text with every NMOS of its capbank widened WIDER times (runs/switch_width/widen.py)."""
    found = re.search(r"(?ims)^\.subckt\s+capbank\b.*?^\.ends", cells_text)
    if not found:
        raise SystemExit("cells.spice has no subcircuit capbank")
    block = found.group(0)
    return cells_text.replace(block, "\n".join(widen(line, WIDER) for line in block.splitlines()))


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


def main(sim):
    sim = Path(sim).resolve()
    code = int(re.search(r"(?m)^code = (\d+)", (sim / "command.log").read_text()).group(1))
    header, cells = sim / "header.spice", sim / "cells.spice"
    results = {}
    for case in ("as built", f"switches {WIDER}x wide", "lead resistors shorted"):
        folder = sim / "switch_share" / case.replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text((filter_split.ROOT / "build" / "spice" / ".spiceinit").read_text())
        netlist = cells
        if case.startswith("switches"):
            netlist = folder / "cells.spice"
            netlist.write_text(widened(cells.read_text()))
        deck = filter_split.filter_deck(header, netlist, folder, code)
        if case.startswith("lead"):
            deck = no_lead(deck, folder)
        filter_split.simulate(deck, folder, "filter")
        results[case] = cutoff(folder)
        print(f"{case}: code {code}, 2.2 MHz cutoff error {results[case]:+.3f} %", flush=True)
    built = results["as built"]
    switch = (results[f"switches {WIDER}x wide"] - built) * WIDER / (WIDER - 1)
    print(f"capbank switches' Ron, share of the 2.2 MHz cutoff: {-switch:+.3f} %")
    print(f"phase-lead resistors, share of the 2.2 MHz cutoff: {built - results['lead resistors shorted']:+.3f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
