"""Logic testbench and reset test of afc_sar in Icarus, run as signoff's bench "logic"."""

import os
import re
import subprocess
import sys
from pathlib import Path

# Compile order matters: the parameter package, the model, then the replica before the RTL
SOURCES = (
    "model/nominal_params.sv",
    "model/purcal_model.sv",
    "model/afc_replica.sv",
    "rtl/afc_sar.sv",
)
BENCHES = (
    ("failures", "benches/logic_tb.sv"),
    ("unknown_outputs", "benches/logic_reset_tb.sv"),
)
DEFAULT_WORK = Path("build/logic_bench")


class LogicBenchError(RuntimeError):
    pass


def read_figure(text, name):
    """The count that a bench printed once as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if not found:
        raise LogicBenchError(f"no '{name} = N' line in the bench's output")
    if len(found) > 1:
        raise LogicBenchError(f"'{name}' is printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicBenchError(f"'{name} = {value}' is not a count")
    return int(value)


def _first_line(text, fallback):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[0].strip() if lines else fallback


def run_bench(bench, root, work):
    """Compile one bench with the model and the RTL under root, run it in work, return its output."""
    root = Path(root)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [root / source for source in (*SOURCES, bench)]
    for source in sources:
        if not source.is_file():
            raise LogicBenchError(f"{source} is missing")

    stem = Path(bench).stem
    image = work / f"{stem}.vvp"
    try:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
            capture_output=True, text=True,
        )
        (work / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            reason = _first_line(compiled.stderr + compiled.stdout, "no message")
            raise LogicBenchError(f"iverilog failed on {bench}: {reason}")

        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"cannot run {error.filename}: {error.strerror}") from error
    (work / f"{stem}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        reason = _first_line(ran.stderr + ran.stdout, "no message")
        raise LogicBenchError(f"vvp failed on {bench} (exit {ran.returncode}): {reason}")
    return ran.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK)
    figures = {}
    try:
        for name, bench in BENCHES:
            output = run_bench(bench, Path("."), work)
            figures[name] = read_figure(output, name)

            # Relay the bench's own lines. Only the figures below carry "name = N", so that
            # signoff reads nothing else as a figure.
            for line in output.splitlines():
                if " = " not in line and "$finish called" not in line:
                    print(line)
    except LogicBenchError as error:
        sys.exit(f"logic_bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
