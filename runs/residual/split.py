"""The replica-against-filter term of the calibrated 2.2 MHz error split into the trim against
the replica node's extra capacitance and the rest, at each corner.

usage: python3 runs/residual/split.py FILTERRUN REPLICARUN CORNER...   (from the project's root)

FILTERRUN and REPLICARUN are the spec folders of signoff sim runs of the filter bench and of
replica_ac (runs/design.toml) at the corners. trials.py runs each filter run's search again
and gives the replica against the filter. The trim term is (extra + half a unit - trim) over
the filter's capacitance at the code found, with the replica node's extra capacitance and the
capbank read by replica_ac at 1 MHz and taken linearly between its codes, and the trim scaled
by the MIM corner as the fixed plate at code 0 is.
"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

TRIM_PF = 1.414

_SPEC = importlib.util.spec_from_file_location("trials", Path(__file__).with_name("trials.py"))
trials = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(trials)


def replica_ac(folder):
    text = (Path(folder) / "run.log").read_text()
    codes = [int(code) for code in re.findall(r"(?m)^code (\d+)$", text)]
    crep = [float(value) for value in re.findall(r"(?m)^crep = (\S+)$", text)]
    cbank = [float(value) for value in re.findall(r"(?m)^cbank = (\S+)$", text)]
    if not codes or not len(codes) == len(crep) == len(cbank):
        raise SystemExit(f"{folder}/run.log: codes, crep and cbank do not pair up")
    return np.array(codes), np.array(crep), np.array(cbank)


def main(filter_run, replica_run, corners):
    _, _, cbank_tt = replica_ac(Path(replica_run) / "tt")
    names = ["code found", "calibrated error", "comparator threshold in the transient", "rounding",
             "replica against the filter", "of which trim against the node's extra capacitance",
             "of which the rest"]
    rows = {name: [] for name in names}
    for corner in corners:
        code, _, split = trials.run(Path(filter_run) / corner)
        codes, crep, cbank = replica_ac(Path(replica_run) / corner)
        extra = np.interp(code, codes, crep - cbank)
        bank = np.interp(code, codes, cbank)
        trim = TRIM_PF * cbank[0] / cbank_tt[0]
        half_unit = (cbank[-1] - cbank[0]) / (codes[-1] - codes[0]) / 2
        trim_term = 100 * (extra + half_unit - trim) / (bank + trim)
        replica = split["replica against filter"]
        values = [code, split["error"], split["threshold in the transient"], split["rounding"],
                  replica, trim_term, replica - trim_term]
        for name, value in zip(names, values):
            rows[name].append(f"{value:d}" if isinstance(value, int) else f"{value:+.3f}")
    print(f"{'Term':<52}" + "".join(f"{corner:>10}" for corner in corners))
    for name in names:
        print(f"{name:<52}" + "".join(f"{value:>10}" for value in rows[name]))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__.split("\n\n")[1])
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
