"""Core-minutes of the sign-off's tool runs, read from the folders that signoff run leaves."""

import json
import sys
from pathlib import Path

# signoff writes LOG.cmd as a tool starts and closes LOG when it ends, so the two files' times
# bound each run. Each run is counted as one core. Every tool here runs on one, but the flow
# gives OpenROAD two threads, which runs/README.rst adds by hand.
COMMAND_SUFFIX = ".cmd"


class RunTimeError(ValueError):
    pass


def _is_nested_signoff(command):
    # A planted fault runs signoff again in a copy, and that run's own tools are counted below it.
    words = command.split("&&", 1)[-1].split()
    return bool(words) and Path(words[0].strip("'\"")).name == "signoff"


def run_seconds(folder):
    """{log: seconds} for every tool run under folder, whose report.json must be readable."""
    folder = Path(folder)
    report = folder / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except OSError as error:
        raise RunTimeError(f"{report}: cannot read ({error.strerror})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RunTimeError(f"{report}: not a signoff report ({error})") from error
    if not isinstance(checks, dict) or not checks:
        raise RunTimeError(f"{report}: holds no checks")

    seconds = {}
    for command in sorted(folder.rglob(f"*{COMMAND_SUFFIX}")):
        log = command.with_name(command.name[: -len(COMMAND_SUFFIX)])
        if not log.is_file():
            raise RunTimeError(f"{command}: its run left no log {log.name}")
        if _is_nested_signoff(command.read_text(errors="replace")):
            continue
        took = log.stat().st_mtime - command.stat().st_mtime
        if took < 0:
            raise RunTimeError(f"{log}: ends before its command was written")
        seconds[log] = took
    if not seconds:
        raise RunTimeError(f"{folder}: no tool run is recorded")
    return seconds


def bench_of(folder, log):
    """The bench or planted fault that a log belongs to, and the run folder it sits in."""
    parts = Path(log).relative_to(folder).parts
    if len(parts) >= 3 and parts[0] == "faults":
        return f"fault {parts[1]}", parts[:2]
    if len(parts) >= 4 and parts[0] == "spec":
        return parts[1], parts[:3]
    return "/".join(parts[:-1]) or parts[0], parts[:-1]


def bench_table(folders):
    """Rows of (bench, runs, core-minutes, longest run in seconds), in the order of the time."""
    benches = {}
    for folder in folders:
        for log, took in run_seconds(folder).items():
            name, run = bench_of(Path(folder), log)
            runs = benches.setdefault(name, {})
            runs[(str(folder), run)] = runs.get((str(folder), run), 0.0) + took
    rows = [(name, len(runs), sum(runs.values()) / 60, max(runs.values()))
            for name, runs in benches.items()]
    return sorted(rows, key=lambda row: -row[2])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    by_bench = bool(argv) and argv[0] == "--benches"
    folders = argv[1:] if by_bench else argv
    if not folders:
        sys.exit("usage: python3 -m purcal.run_time [--benches] FOLDER... (build/signoff/NAME)")
    total = 0.0
    try:
        if by_bench:
            print(f"{'bench':<28}{'runs':>6}{'core-min':>10}{'longest s':>11}")
            for name, runs, minutes, longest in bench_table(folders):
                print(f"{name:<28}{runs:>6}{minutes:>10.1f}{longest:>11.0f}")
        for folder in folders:
            seconds = run_seconds(folder)
            minutes = sum(seconds.values()) / 60
            total += minutes
            print(f"{folder}: {len(seconds)} runs, {minutes:.1f} core-minutes")
    except RunTimeError as error:
        sys.exit(f"run_time: {error}")
    print(f"sign-off runs: {total:.1f} core-minutes")


if __name__ == "__main__":
    main()
