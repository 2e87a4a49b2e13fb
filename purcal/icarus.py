"""SystemVerilog sources compiled and run in Icarus Verilog."""

import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    pass


def _first_line(text, fallback):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[0].strip() if lines else fallback


def run(sources, work, stem, name, top=None, plusargs=()):
    """Compiles sources into work/STEM.vvp and runs it; returns the run's stdout. The compiler's
    and the run's output go to work/STEM.compile.log and work/STEM.log. name is what the errors
    call the design."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{stem}.vvp"
    select = ["-s", top] if top else []
    try:
        compiled = subprocess.run(["iverilog", "-g2012", *select, "-o", str(image), *map(str, sources)],
                                  capture_output=True, text=True)
        (work / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            reason = _first_line(compiled.stderr + compiled.stdout, "no message")
            raise IcarusError(f"iverilog failed on {name}: {reason}")
        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    except OSError as error:
        raise IcarusError(f"cannot run {error.filename}: {error.strerror}") from error
    (work / f"{stem}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        reason = _first_line(ran.stderr + ran.stdout, "no message")
        raise IcarusError(f"vvp failed on {name} (exit {ran.returncode}): {reason}")
    return ran.stdout
