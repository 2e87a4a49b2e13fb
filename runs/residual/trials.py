"""Trials of the search and the calibrated 2.2 MHz cutoff error split into three terms.

usage: python3 runs/residual/trials.py SIMFOLDER   (from the project's root)

SIMFOLDER is the run folder of one filter bench run of signoff sim. Its calibration deck is
run again in SIMFOLDER/trials with the replica, SENSE, the latch and the replica code saved.
Replica minus SENSE 1 ns before each latch gives the code where the replica crosses SENSE in
the transient. With the filter's cutoff taken as 1/(a + code) through its .ac runs at the
calibrated code and at code 48, the error splits into the replica against the filter, the
rounding of an ideal comparator and what the comparator's threshold in the transient adds.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from purcal import filter_split, measure, post  # noqa: E402
from purcal.spicedata import read_wrdata  # noqa: E402

NOMINAL_CODE = 48
SAVED = ["xdut.xcal.rep", "xdut.xcal.sense", "latch", "cmp"] + [f"r{bit}" for bit in range(7)]
BEFORE_LATCH_S = 1e-9
AFTER_LATCH_FALL_S = 10e-9


def _inlined(deck, included):
    """The deck with its include of the calibration deck replaced by that deck's own text."""
    text = included.read_text()
    text = re.sub(r'(?m)^\.include (?!")(\S+)$',
                  lambda line: f'.include "{(included.parent / line.group(1)).resolve()}"', text)
    return deck.replace(f'.include "{included}"', text.replace(".end\n", "").rstrip() + "\n")


def trials_deck(folder):
    deck = _inlined((folder / "calibration.sp").read_text(), filter_split.CALIBRATION_DECK)
    vectors = " ".join(f"v({net})" for net in SAVED)
    deck, saves = re.subn(r"(?m)^save .*$", lambda line: f"{line.group(0)} {vectors}", deck, count=1)
    deck, runs = re.subn(r"(?m)^tran .*$",
                         lambda line: f"{line.group(0)}\nset wr_singlescale\nset wr_vecnames\nwrdata trials.txt {vectors}",
                         deck, count=1)
    if saves != 1 or runs != 1:
        raise SystemExit(f"{folder}/calibration.sp: no save or tran line")
    return deck


def edges(time, wave, level, rising=True):
    above = wave > level
    found = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    return [time[index + 1] for index in found.nonzero()[0]]


def at(time, wave, when):
    return wave[abs(time - when).argmin()]


def read_trials(path, supply):
    data = read_wrdata(path)
    time = data.scale
    level = supply / 2
    rises = edges(time, data["v(latch)"], level)
    falls = edges(time, data["v(latch)"], level, rising=False)
    trials = []
    for rise in rises:
        before = rise - BEFORE_LATCH_S
        code = sum(1 << bit for bit in range(7) if at(time, data[f"v(r{bit})"], before) > level)
        difference = at(time, data["v(xdut.xcal.rep)"], before) - at(time, data["v(xdut.xcal.sense)"], before)
        fall = next(edge for edge in falls if edge > rise)
        decision = int(at(time, data["v(cmp)"], fall + AFTER_LATCH_FALL_S) > level)
        trials.append((code, difference * 1e3, decision))
    return trials


def crossing(trials):
    """Code where replica minus SENSE crosses zero, between the nearest trials of either sign."""
    above = [trial for trial in trials if trial[1] > 0]
    below = [trial for trial in trials if trial[1] <= 0]
    if not above or not below:
        return math.nan
    low = max(above, key=lambda trial: trial[0])
    high = min(below, key=lambda trial: trial[0])
    return low[0] + (high[0] - low[0]) * low[1] / (low[1] - high[1])


def cutoff(folder, name):
    data = read_wrdata(folder / name)
    return measure.cutoff_hz(data.scale, data["h"])


def terms(code, error, ratio, crossed):
    """Terms in percent of cutoff, the cutoff taken as 1/(a + code) through code 48 and code."""
    offset = (NOMINAL_CODE - ratio * code) / (ratio - 1)
    exact = code + (offset + code) * error / 100
    step = 100 / (offset + code)
    return {
        "error": error,
        "step": step,
        "exact": exact,
        "crossing": crossed,
        "replica against filter": step * (exact - crossed + 0.5),
        "rounding": step * (crossed - 0.5 - math.floor(crossed)),
        "threshold in the transient": step * (math.floor(crossed) - code),
    }


def split(folder, code, trials):
    found = cutoff(folder, "ac_fsel44.txt")
    error = measure.cutoff_error_pct(found, post.FSEL_2M2)
    return terms(code, error, found / cutoff(folder, "ac_code48.txt"), crossing(trials))


def run(sim):
    """The code found, the trials and the split of one filter bench run folder."""
    sim = Path(sim).resolve()
    log = (sim / "command.log").read_text()
    code = int(re.search(r"(?m)^code = (\d+)", log).group(1))
    supply = float(re.search(r"(?m)^\.param vdd=(\S+)", (sim / "header.spice").read_text()).group(1))
    folder = sim / "trials"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((filter_split.ROOT / "build" / "spice" / ".spiceinit").read_text())
    filter_split.simulate(trials_deck(sim), folder, "trials")
    trials = read_trials(folder / "trials.txt", supply)
    return code, trials, split(sim, code, trials)


def main(sim):
    code, trials, terms_found = run(sim)
    print(f"{Path(sim).resolve().name}: code {code}")
    print("trial code, replica - SENSE (mV), decision")
    for trial in trials:
        print(f"{trial[0]:4d} {trial[1]:+9.3f} {trial[2]}")
    for name, value in terms_found.items():
        print(f"{name}: {value:+.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
