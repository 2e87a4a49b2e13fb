"""Smoke test of the afc_logic d_cosim model in ngspice."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_smoke.sp"
LOGIC = ROOT / "design" / "afc_logic.sp"

VDD = 1.2
PERIOD = 1 / 14.074e6
STOP_TIME = 8.6e-6
NOMINAL_CODE = 48
START_PERIODS = 28
STEP_PERIODS = 12
DONE_PERIOD = 112
CLOCK_TO_OUTPUT = 1e-9
TARGETS = (0, 37, 63, 90, 127)
LOW_POWER_FSEL_MAX = 16
INPUT_SETTLE = 2e-9

SIGNALS = (
    ["clk", "rst_n", "cmp", "reset", "charge", "latch"]
    + [f"rep{bit}" for bit in range(7)]
    + [f"code{bit}" for bit in range(7)]
    + ["cal_done", "cal_sat"]
    + [f"f{bit}" for bit in range(6)]
    + ["lowp", "lp"]
)

# ngspice reports a d_cosim load failure and port count mismatches as plain messages and
# still exits with 0, so the log is searched as well.
LOG_PROBLEM = re.compile(r"\b(error|warning|cannot|failed|abort\w*|not found)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# Output parsing

def read_table(path, names):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise SimulationError(f"{path} has columns {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise SimulationError(f"{path} line {number} has {len(cells)} cells")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise SimulationError(f"{path} line {number}: {error}") from None
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(table, name, at):
    value = np.interp(at, table["time"], table[name])
    if np.any((value > 0.1 * VDD) & (value < 0.9 * VDD)):
        raise SimulationError(f"{name} is between levels at a sample point")
    return (value > VDD / 2).astype(int)


def word(table, prefix, at, bits=7):
    return sum(logic_level(table, f"{prefix}{bit}", at) << bit for bit in range(bits))


def input_changes(table):
    """Times at which FSEL or LOWP crosses mid-supply."""
    names = [f"f{bit}" for bit in range(6)] + ["lowp"]
    found = [crossings(table["time"], table[name], VDD / 2, rising)
             for name in names for rising in (True, False)]
    return np.sort(np.concatenate(found))


def settled_times(table, settle=INPUT_SETTLE):
    """Time points at least settle away from the start and from every FSEL or LOWP change."""
    time = table["time"]
    changes = np.concatenate([time[:1], input_changes(table)])
    distance = np.min(np.abs(time[:, None] - changes[None, :]), axis=1)
    return time[distance > settle]


# Simulation

def scratch_root(directory, build):
    """A copy of the decks with $ROOT filled in, as the sign-off tool does."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "build").symlink_to(build)
    for source in (LOGIC, DECK):
        copy = directory / source.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(source.read_text().replace("$ROOT", str(directory)))
    return directory / DECK.relative_to(ROOT)


def run_smoke(target, directory, build=ROOT / "build"):
    deck = scratch_root(directory, build)
    text, count = re.subn(r"^\.param target=\d+$", f".param target={target}",
                          deck.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{deck} has {count} target lines")
    deck.write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(directory))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    problems = [line for line in log.splitlines() if LOG_PROBLEM.search(line)]
    if problems:
        raise SimulationError("ngspice reported:\n" + "\n".join(problems[:20]))

    table = read_table(directory / "logic_smoke.txt", SIGNALS)
    if table["time"][-1] < STOP_TIME * (1 - 1e-9):
        raise SimulationError(f"run stopped at {table['time'][-1]:.4g} s")
    return table


# Reference sequence

def search_trials(target):
    result = 0
    trials = []
    for bit in range(6, -1, -1):
        trial = result | 1 << bit
        trials.append(trial)
        if trial <= target:
            result = trial
    return trials, result


def expected_period(period, target):
    """Outputs during the given clock period after reset release, counted from 1.

    The replica code changes on the falling edge, so it is given for both halves.
    """
    trials, result = search_trials(target)
    idle = dict(reset=1, charge=0, latch=0, rep_early=127, rep_late=127)
    if period <= START_PERIODS:
        return dict(idle, code=NOMINAL_CODE, cal_done=0)
    if period > DONE_PERIOD:
        return dict(idle, code=result, cal_done=1)
    step, local = divmod(period - START_PERIODS - 1, STEP_PERIODS)
    return dict(
        reset=int(local == 0),
        charge=int(1 <= local <= 8),
        latch=int(local == 10),
        rep_early=127 if local == 0 else trials[step],
        rep_late=127 if local == 11 else trials[step],
        code=NOMINAL_CODE,
        cal_done=0,
    )


# Fixtures

@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "-C", str(ROOT), "logic"], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail("make logic failed\n" + (result.stdout + result.stderr)[-3000:])
    return ROOT / "build" / "logic" / "afc_cosim.so"


@pytest.fixture(scope="module")
def smoke_runs(library, tmp_path_factory):
    base = tmp_path_factory.mktemp("logic")

    def run(target):
        try:
            return run_smoke(target, base / f"target_{target}")
        except SimulationError as error:
            return error

    # Two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(TARGETS, pool.map(run, TARGETS)))


@pytest.fixture(params=TARGETS)
def smoke(request, smoke_runs):
    table = smoke_runs[request.param]
    if isinstance(table, Exception):
        raise table
    edges = crossings(table["time"], table["clk"], VDD / 2, rising=True)
    releases = crossings(table["time"], table["rst_n"], VDD / 2, rising=True)
    assert len(releases) == 1
    first = np.searchsorted(edges, releases[0])
    assert first > 0
    # edges[0] is the last clock edge before release, edges[n] ends period n
    return request.param, table, edges[first - 1:]


# Helper checks

def test_crossings_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossings(time, values, 0.6, rising=True) == pytest.approx([1.5])
    assert crossings(time, values, 0.6, rising=False) == pytest.approx([3.5])
    assert crossings(time, values, 0.3, rising=True) == pytest.approx([1.25])
    assert crossings(time, values, 0.3, rising=False) == pytest.approx([3.75])


def test_search_trials_known_answer():
    assert search_trials(90) == ([64, 96, 80, 88, 92, 90, 91], 90)
    assert search_trials(37) == ([64, 32, 48, 40, 36, 38, 37], 37)
    assert search_trials(0) == ([64, 32, 16, 8, 4, 2, 1], 0)
    assert search_trials(127)[1] == 127


def test_read_table_rejects_garbled(tmp_path):
    names = ["clk", "reset"]
    good = "time clk reset\n0 0 1.2\n1e-9 1.2 1.2\n"
    path = tmp_path / "table.txt"
    path.write_text(good)
    assert read_table(path, names)["reset"][1] == 1.2

    for text in (
        "",
        "time clk\n0 0\n1e-9 1.2\n",
        "time clk reset\n0 0 1.2\n1e-9 1.2\n",
        "time clk reset\n0 0 1.2\n1e-9 1.2 nan\n",
        "time clk reset\n0 0 1.2\n1e-9 1.2 x\n",
        "time clk reset\n1e-9 0 1.2\n0 1.2 1.2\n",
        "time clk reset\n0 0 1.2\n",
    ):
        path.write_text(text)
        with pytest.raises(SimulationError):
            read_table(path, names)

    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "missing.txt", names)


def test_settled_times_keep_clear_of_input_changes():
    time = np.arange(0, 101) * 1e-9
    table = {"time": time, "lowp": np.where(np.arange(101) >= 50, VDD, 0.0)}
    table |= {f"f{bit}": np.zeros_like(time) for bit in range(6)}
    # LOWP crosses at 49.5 ns
    kept = np.round(settled_times(table, settle=2e-9) * 1e9).astype(int)
    assert kept.tolist() == [*range(3, 48), *range(52, 101)]


def test_missing_library_fails(tmp_path):
    empty = tmp_path / "empty_build"
    (empty / "logic").mkdir(parents=True)
    with pytest.raises(SimulationError):
        run_smoke(37, tmp_path / "run", build=empty)


# Smoke runs

def test_reset_state_from_operating_point(smoke):
    _, table, _ = smoke
    time = table["time"]
    release = crossings(time, table["rst_n"], VDD / 2, rising=True)[0]
    # The first row is the operating point
    held = time[time < release]
    assert held[0] == 0 and len(held) > 10
    assert np.all(logic_level(table, "reset", held) == 1)
    assert np.all(logic_level(table, "charge", held) == 0)
    assert np.all(logic_level(table, "latch", held) == 0)
    assert np.all(word(table, "rep", held) == 127)
    assert np.all(word(table, "code", held) == NOMINAL_CODE)
    assert np.all(logic_level(table, "cal_done", held) == 0)
    assert np.all(logic_level(table, "cal_sat", held) == 0)


def test_sequence_every_period(smoke):
    target, table, edges = smoke
    periods = np.arange(1, len(edges))
    early = edges[:-1] + PERIOD / 4
    late = edges[:-1] + 3 * PERIOD / 4
    observed = dict(
        reset=logic_level(table, "reset", early),
        charge=logic_level(table, "charge", early),
        latch=logic_level(table, "latch", early),
        rep_early=word(table, "rep", early),
        rep_late=word(table, "rep", late),
        code=word(table, "code", early),
        cal_done=logic_level(table, "cal_done", early),
    )
    assert len(periods) > DONE_PERIOD + 2
    for index, period in enumerate(periods):
        expected = expected_period(int(period), target)
        got = {name: int(values[index]) for name, values in observed.items()}
        assert got == expected, f"period {period}"


def test_final_code_and_saturation(smoke):
    target, table, _ = smoke
    end = np.array([table["time"][-1]])
    assert word(table, "code", end)[0] == target
    assert logic_level(table, "cal_done", end)[0] == 1
    assert logic_level(table, "cal_sat", end)[0] == int(target in (0, 127))


def test_done_after_112_periods(smoke):
    _, table, edges = smoke
    rises = crossings(table["time"], table["cal_done"], VDD / 2, rising=True)
    assert len(rises) == 1
    assert len(crossings(table["time"], table["cal_done"], VDD / 2, rising=False)) == 0
    delay = rises[0] - edges[DONE_PERIOD]
    assert 0 < delay < CLOCK_TO_OUTPUT
    assert rises[0] - edges[0] == pytest.approx(DONE_PERIOD * PERIOD, abs=CLOCK_TO_OUTPUT)


def test_charge_window_is_8_periods(smoke):
    _, table, edges = smoke
    rises = crossings(table["time"], table["charge"], VDD / 2, rising=True)
    falls = crossings(table["time"], table["charge"], VDD / 2, rising=False)
    assert len(rises) == 7 and len(falls) == 7
    assert np.all(falls > rises)
    assert falls - rises == pytest.approx(np.full(7, 8 * PERIOD), abs=2e-12)
    starts = edges[START_PERIODS + 1 + STEP_PERIODS * np.arange(7)]
    assert np.all((rises - starts > 0) & (rises - starts < CLOCK_TO_OUTPUT))


def test_code_changes_once_with_done(smoke):
    target, table, _ = smoke
    time = table["time"]
    done = crossings(time, table["cal_done"], VDD / 2, rising=True)[0]
    before = time[time < done - 200e-12]
    assert np.all(word(table, "code", before) == NOMINAL_CODE)
    assert np.all(logic_level(table, "cal_sat", before) == 0)
    for bit in range(7):
        name = f"code{bit}"
        changes = np.concatenate([crossings(time, table[name], VDD / 2, rising=True),
                                  crossings(time, table[name], VDD / 2, rising=False)])
        if (target ^ NOMINAL_CODE) >> bit & 1:
            assert changes == pytest.approx([done], abs=20e-12), name
        else:
            assert len(changes) == 0, name


def test_low_power_follows_fsel_and_lowp(smoke):
    _, table, edges = smoke
    at = settled_times(table)
    fsel = word(table, "f", at, bits=6)
    lowp = logic_level(table, "lowp", at)
    expected = (lowp == 1) & (fsel <= LOW_POWER_FSEL_MAX)
    observed = logic_level(table, "lp", at) == 1
    wrong = at[observed != expected]
    assert len(wrong) == 0, f"LP wrong at {wrong[:5]}"

    # Both levels of LP, and LOWP ignored above FSEL 16, in reset, in the search and after it
    release, done = edges[0], edges[DONE_PERIOD]
    for first, last in ((0, release), (release, done), (done, at[-1] + 1)):
        inside = (at > first) & (at < last)
        assert np.any(inside & expected) and np.any(inside & ~expected)
        assert np.any(inside & (lowp == 1) & (fsel > LOW_POWER_FSEL_MAX))


def test_low_power_reads_zero_at_the_operating_point(smoke):
    _, table, _ = smoke
    time = table["time"]
    # FSEL 16 and LOWP high from time zero: LP is 0 in the operating point, set at the first step
    assert word(table, "f", time[:1], bits=6)[0] == 16
    assert logic_level(table, "lowp", time[:1])[0] == 1
    assert table["lp"][0] == 0
    rises = crossings(time, table["lp"], VDD / 2, rising=True)
    assert 0 < rises[0] < CLOCK_TO_OUTPUT
