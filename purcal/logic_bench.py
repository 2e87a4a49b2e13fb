"""Logic testbench and reset test of afc_sar in Icarus, run as signoff's bench "logic"."""

import os
import re
import sys
from pathlib import Path

from purcal import icarus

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


def run_bench(bench, root, work):
    """Compile one bench with the model and the RTL under root, run it in work, return its output."""
    root = Path(root)
    sources = [root / source for source in (*SOURCES, bench)]
    for source in sources:
        if not source.is_file():
            raise LogicBenchError(f"{source} is missing")
    try:
        return icarus.run(sources, work, Path(bench).stem, bench)
    except icarus.IcarusError as error:
        raise LogicBenchError(str(error)) from error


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
