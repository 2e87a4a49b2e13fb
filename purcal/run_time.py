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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit("usage: python3 -m purcal.run_time FOLDER... (build/signoff/NAME)")
    total = 0.0
    try:
        for folder in argv:
            seconds = run_seconds(folder)
            minutes = sum(seconds.values()) / 60
            total += minutes
            print(f"{folder}: {len(seconds)} runs, {minutes:.1f} core-minutes")
    except RunTimeError as error:
        sys.exit(f"run_time: {error}")
    print(f"sign-off runs: {total:.1f} core-minutes")


if __name__ == "__main__":
    main()
