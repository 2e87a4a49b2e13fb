"""Decisions of a pair sweep and the threshold, x taken at the sources 1 ns before the latch."""
import sys

import numpy as np

HALF = 0.6
SUPPLY = 1.2


def rising(t, v):
    i = np.where((v[:-1] < HALF) & (v[1:] >= HALF))[0]
    return t[i] + (HALF - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def main(path, verbose):
    names = open(path).readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {name: data[:, k] for k, name in enumerate(names)}
    t = col["time"]
    latch_edges = rising(t, col["v(lat)"])
    reads = rising(t, col["v(read)"] * SUPPLY)

    rows = []
    for read in reads:
        edge = latch_edges[latch_edges < read].max()
        before = edge - 1e-9
        x = np.interp(before, t, col["v(inps)"] - col["v(inns)"]) * 1e3
        node = np.interp(before, t, col["v(inp)"] - col["v(inn)"]) * 1e3
        pre = np.interp(before, t, col["v(xcmp.pn)"] - col["v(xcmp.pp)"]) * 1e3
        previous = int(np.interp(before, t, col["v(cmp)"]) > SUPPLY / 2)
        decision = int(np.interp(read, t, col["v(cmp)"]) > SUPPLY / 2)
        rows.append((round(x, 3) + 0.0, round(node, 3) + 0.0, pre, previous, decision))

    if verbose:
        print("   x/mV  INP-INN/mV  PN-PP/mV  previous  decision")
        for x, node, pre, previous, decision in rows:
            print(f"{x:7.3f}  {node:10.3f}  {pre:8.3f}  {previous:8d}  {decision:8d}")

    # smallest x above which every test trial gave 1
    zeros = [row[0] for row in rows if row[-1] == 0]
    ones = [row for row in rows if row[-1] == 1 and all(z < row[0] for z in zeros)]
    first = min(ones) if ones else None
    flips = sum(1 for a, b in zip(rows, rows[1:]) if a[-1] != b[-1])
    if first is None:
        print(f"{path}: {len(rows)} test trials, none above the last 0")
    else:
        print(f"{path}: {len(rows)} test trials, threshold {first[0]:.2f} mV "
              f"(INP-INN {first[1]:.2f} mV), {flips} changes of decision")


if __name__ == "__main__":
    main(sys.argv[1], "-v" in sys.argv)
