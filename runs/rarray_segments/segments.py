"""Segmented rppd arrays at each code's own cutoff frequency, before the rarray is drawn.

Each candidate builds the fixed branch and the six binary branches of a scale-1 rarray from
rppd segments (series segments a string, parallel strings a branch), with ideal switches: a
branch's far end is a 0 V source, the virtual ground. ngspice reads every branch's current at
1 kHz and at f(n) = 280 kHz x (1 + 12n/77) for the 64 FSEL codes, nominal and in mismatch
samples (the kit's res_typ_mismatch, seeds 1 to N). For each code the array's admittance is
compared with G0 (1 + 12n/77), G0 the fixed branch at 1 kHz: the lag is the phase of the
nominal array, the mismatch error is each sample against the nominal array, and the combined
error is each sample's magnitude of the complex ratio less one with the nominal DC ratio
taken out (a drawing trims that by length).

Usage, from the project's root after make corners (for build/spice/.spiceinit):
    python3 runs/rarray_segments/segments.py build/rarray_segments [SAMPLES]
It prints an RST table of every candidate.
"""
import os
import re
import shutil
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
F0_HZ = 280e3
RSH = 260.0          # Ohm/sq, typical
HEAD = 35e-6         # Ohm m, each end's head resistance times width (rzspec)
UNIT = 3562.5        # Ohm, a sixteenth of the 57 kOhm string of bit 2
FIXED_SEGMENT = 3553.0  # Ohm, ten of them give the fixed branch's 35.53 kOhm
CODES = range(64)

# name: (binary branches as (strings, segments a string, width um), fixed branch as the same)
CANDIDATES = {
    "w0.5, 57k strings": ([(1, 64, 0.5), (1, 32, 0.5), (1, 16, 0.5), (2, 16, 0.5), (4, 16, 0.5),
                           (8, 16, 0.5)], (1, 10, 0.5)),
    "w1, 57k strings": ([(1, 64, 1), (1, 32, 1), (1, 16, 1), (2, 16, 1), (4, 16, 1), (8, 16, 1)],
                        (1, 10, 1)),
    "w0.5, fixed 4 strings": ([(1, 64, 0.5), (1, 32, 0.5), (1, 16, 0.5), (2, 16, 0.5),
                               (4, 16, 0.5), (8, 16, 0.5)], (4, 40, 0.5)),
    "w1, fixed 4 strings": ([(1, 64, 1), (1, 32, 1), (1, 16, 1), (2, 16, 1), (4, 16, 1),
                             (8, 16, 1)], (4, 40, 1)),
    "w0.5 bits 0-2, w1 bit 3, w2 bits 4-5 and fixed": (
        [(1, 64, 0.5), (1, 32, 0.5), (1, 16, 0.5), (1, 8, 1), (1, 4, 2), (2, 4, 2)], (1, 10, 2)),
    "as above, bits 4-5 and fixed in 2 strings": (
        [(1, 64, 0.5), (1, 32, 0.5), (1, 16, 0.5), (1, 8, 1), (2, 8, 2), (4, 8, 2)], (2, 20, 2)),
}


def body_um(ohms, width_um):
    """Body length of a segment of the given resistance: its heads taken off, rsh at w + 6 nm."""
    return (ohms - 2 * HEAD / (width_um * 1e-6)) * (width_um + 0.006) / RSH


def deck(branches, fixed, sample):
    lines = ["* segmented rarray, ideal switches",
             f".lib {MODELS}/cornerRES.lib {'res_typ_mismatch' if sample else 'res_typ'}",
             f".option seed={max(sample, 1)}", "VA a 0 dc 0 ac 1"]
    names = []
    for tag, (strings, segments, width), ohms in (
            [(f"b{k}", spec, UNIT) for k, spec in enumerate(branches)] + [("f", fixed, FIXED_SEGMENT)]):
        length = body_um(ohms, width)
        for string in range(strings):
            node = "a"
            for segment in range(segments):
                after = f"vg_{tag}" if segment == segments - 1 else f"{tag}_{string}_{segment}"
                lines.append(f"XR{tag}_{string}_{segment} {node} {after} 0 rppd w={width}u l={length:.4f}u")
                node = after
        lines.append(f"V{tag} vg_{tag} 0 dc 0")
        names.append(tag)
    currents = " ".join(f"real(i(v{t})) imag(i(v{t}))" for t in names)
    control = [".control", "ac lin 1 1k 1k", f"print {currents} > lf.txt"]
    for n in CODES:
        f = F0_HZ * (1 + 12 * n / 77)
        control += [f"ac lin 1 {f:.7g} {f:.7g}", f"print {currents} > f{n}.txt"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def admittances(path):
    values = [float(v) for v in re.findall(r"=\s*([-+0-9.eE]+)", path.read_text())]
    if len(values) != 14:
        raise RuntimeError(f"{path}: {len(values)} values, not 14")
    return np.array(values[0::2]) + 1j * np.array(values[1::2])


def ratios(folder, branches, fixed, sample, spiceinit):
    """Y(n, f(n)) / (G0 (1 + 12n/77)) for every code, one run."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(branches, fixed, sample))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice failed")
    g0 = admittances(folder / "lf.txt")[6].real
    out = []
    for n in CODES:
        y = admittances(folder / f"f{n}.txt")
        total = y[6] + sum(y[k] for k in range(6) if (n >> k) & 1)
        out.append(total / (g0 * (1 + 12 * n / 77)))
    return np.array(out)


def candidate(args):
    name, folder, samples, spiceinit = args
    branches, fixed = CANDIDATES[name]
    nominal = ratios(folder / "nominal", branches, fixed, 0, spiceinit)
    drawn = np.array([ratios(folder / f"sample{s}", branches, fixed, s, spiceinit)
                      for s in range(1, samples + 1)])
    segments = sum(s * m for s, m, _ in branches) + fixed[0] * fixed[1]
    area = sum(s * m * body_um(UNIT, w) * w for s, m, w in branches) + \
        fixed[0] * fixed[1] * body_um(FIXED_SEGMENT, fixed[2]) * fixed[2]
    lag = np.abs(np.angle(nominal)) * 100
    mismatch = np.abs(np.abs(drawn) / np.abs(nominal) - 1) * 100
    combined = np.abs(drawn / np.abs(nominal) - 1) * 100
    return (name, segments, area, lag.max(), mismatch.max(), combined.max())


def main(argv):
    folder = Path(argv[1])
    samples = int(argv[2]) if len(argv) > 2 else 10
    spiceinit = Path("build/spice/.spiceinit")
    if not spiceinit.is_file():
        raise SystemExit(f"{spiceinit}: missing; run make corners first")
    jobs = [(name, folder / f"c{i}", samples, spiceinit) for i, name in enumerate(CANDIDATES)]
    with Pool(3) as pool:
        rows = pool.map(candidate, jobs)
    head = ("Candidate", "Segments", "Area um2", "Lag, %", "Mismatch, %", "Combined, %")
    cells = [head] + [(n, str(s), f"{a:.0f}", f"{l:.3f}", f"{m:.3f}", f"{c:.3f}") for n, s, a, l, m, c in rows]
    width = [max(len(r[i]) for r in cells) for i in range(len(head))]
    rule = "  ".join("=" * w for w in width)
    print(rule)
    for i, row in enumerate(cells):
        print("  ".join(x.ljust(w) for x, w in zip(row, width)).rstrip())
        if i == 0:
            print(rule)
    print(rule)


if __name__ == "__main__":
    main(sys.argv)
