"""Model sweep: the real-number model over all 64 FSEL codes in full power, FSEL 0 to 16 in low
power, and the RC spread, at each corner's parameters from the model bench, then the datasheet's
table and plot.

    python3 -m purcal.sweep run SWEEP_DIR          SWEEP_DIR/params/<corner>.sv to SWEEP_DIR/out
    python3 -m purcal.sweep draw SWEEP_DIR DOC_DIR     DOC_DIR/model_sweep.rst and curve_sweep.png

SWEEP_DIR also holds sim_<corner>.log, the model bench's own output at each corner.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from purcal import icarus
from purcal.filter_split import BenchError
from purcal.model_bench import LOOP_SOURCES

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
SOURCES = (*LOOP_SOURCES, "model/purcal_sweep.sv")
FSEL_CODES = 64
LP_FSEL_CODES = 17
CODE_MAX = 127
TABLE = "model_sweep.rst"
PLOT = "curve_sweep.png"


# running the sweep top

def run_corner(params, out, held_code=None):
    """Runs model/purcal_sweep.sv on one corner's parameter package into out/<corner>.log and
    returns its printed text."""
    held = [] if held_code is None else [f"+held_code={held_code}"]
    files = [Path(params)] + [ROOT / name for name in SOURCES]
    stem = Path(params).stem
    try:
        text = icarus.run(files, out, stem, str(params), top="purcal_sweep", plusargs=held)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from error
    if "error" in text.lower() or "sweep done" not in text:
        raise BenchError(f"the sweep failed on {params}, see {Path(out) / (stem + '.log')}")
    return text


def read_sweep(text, where="sweep"):
    """The sweep's lines as a dict: code, fsel and lp_fsel rows, uncalibrated, spread rows."""
    result = {"code": None, "fsel": [], "lp_fsel": [], "uncalibrated": None, "spread": []}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "calibrated_code" and len(fields) == 2:
                result["code"] = int(fields[1])
            elif fields[0] in ("fsel", "lp_fsel") and len(fields) == 5:
                result[fields[0]].append((int(fields[1]), *map(float, fields[2:])))
            elif fields[0] == "uncalibrated" and len(fields) == 3:
                result["uncalibrated"] = (int(fields[1]), float(fields[2]))
            elif fields[0] == "spread" and len(fields) == 9:
                scale, code, saturated = float(fields[1]), int(fields[2]), int(fields[3])
                result["spread"].append((scale, code, saturated, *map(float, fields[4:])))
            elif fields[0] in ("calibrated_code", "fsel", "lp_fsel", "uncalibrated", "spread"):
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise BenchError(f"{where}, line {number}: {line.strip()!r} ({error})") from None
    if result["code"] is None or result["uncalibrated"] is None:
        raise BenchError(f"{where}: no calibrated_code or uncalibrated line")
    if [row[0] for row in result["fsel"]] != list(range(FSEL_CODES)):
        raise BenchError(f"{where}: the fsel lines are not codes 0 to {FSEL_CODES - 1}")
    if [row[0] for row in result["lp_fsel"]] != list(range(LP_FSEL_CODES)):
        raise BenchError(f"{where}: the lp_fsel lines are not codes 0 to {LP_FSEL_CODES - 1}")
    if not inside(result["spread"]):
        raise BenchError(f"{where}: no spread step lands inside the code range")
    return result


def inside(spread):
    """Spread steps whose code is off both rails and not saturated."""
    return [row for row in spread if 0 < row[1] < CODE_MAX and not row[2]]


def summary(sweep):
    """Figures of one corner's sweep for the datasheet's table."""
    steps = inside(sweep["spread"])
    errors = [row[3] for row in sweep["fsel"]]
    lp_errors = [row[3] for row in sweep["lp_fsel"]]
    return {
        "code": sweep["code"],
        "fsel_error": (min(errors), max(errors)),
        "lp_fsel_error": (min(lp_errors), max(lp_errors)),
        "held_code": sweep["uncalibrated"][0],
        "uncalibrated": sweep["uncalibrated"][1],
        "range": (steps[0][0], steps[-1][0]),
        "steps": len(steps),
        "rounding_lsb": (min(row[4] for row in steps), max(row[4] for row in steps)),
        "truncation_lsb": (min(row[5] for row in steps), max(row[5] for row in steps)),
        "calibrated": (min(row[6] for row in steps), max(row[6] for row in steps)),
        "truncated": (min(row[7] for row in steps), max(row[7] for row in steps)),
    }


def run(sweep_dir, corners=CORNERS):
    params_dir, out_dir = Path(sweep_dir) / "params", Path(sweep_dir) / "out"
    missing = [corner for corner in corners if not (params_dir / f"{corner}.sv").is_file()]
    if missing:
        raise BenchError(f"no parameter package for {', '.join(missing)} in {params_dir}")
    # the uncalibrated figure holds the code that the search finds at tt
    tt = read_sweep(run_corner(params_dir / "tt.sv", out_dir), "tt")
    others = [corner for corner in corners if corner != "tt"]
    with ThreadPoolExecutor(max_workers=min(4, len(others) or 1)) as pool:
        list(pool.map(lambda corner: run_corner(params_dir / f"{corner}.sv", out_dir, tt["code"]), others))


# the datasheet's table and plot

def _range(pair, digits=2):
    return f"{pair[0]:+.{digits}f} to {pair[1]:+.{digits}f}"


def bench_figures(text, corner, where):
    """The figures that signoff sim printed for the model bench at corner."""
    found = re.search(rf"^model {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{where}: no line 'model {corner}: ...'")
    figures = {}
    for pair in found.group(1).split(","):
        name, _, value = pair.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{where}: {pair.strip()!r} is not name=number") from None
    for name in ("code", "transistor_code", "fc_diff_pct", "fc_err_pct", "lp_fc_diff_pct"):
        if name not in figures:
            raise BenchError(f"{where}: no {name}")
    return figures


def commit():
    """The checked-out commit, marked when the tree has changes, for the table's first line."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"{head} with local changes" if changed else head


def table(summaries, out_dir):
    rows = [
        ("code, transistors (model bench)", lambda s: f"{s['bench']['transistor_code']:.0f}"),
        ("code, model (model bench)", lambda s: f"{s['bench']['code']:.0f}"),
        ("model against transistors, 2.2 MHz, %", lambda s: f"{s['bench']['fc_diff_pct']:+.2f}"),
        ("model against transistors, FSEL 16 low power, %", lambda s: f"{s['bench']['lp_fc_diff_pct']:+.2f}"),
        ("cutoff error over the 64 FSEL codes, %", lambda s: _range(s["fsel_error"])),
        ("same, FSEL 0 to 16 in low power, %", lambda s: _range(s["lp_fsel_error"])),
        ("uncalibrated 2.2 MHz error at the tt code, %", lambda s: f"{s['uncalibrated']:+.2f}"),
        ("RC spread within codes 1 to 126", lambda s: f"{s['range'][0]:.3f} to {s['range'][1]:.3f}"),
        ("calibrated 2.2 MHz error over it, %", lambda s: _range(s["calibrated"])),
        ("same, half unit out of the trim, %", lambda s: _range(s["truncated"])),
        ("code against crossing, rounding, LSB", lambda s: _range(s["rounding_lsb"])),
        ("code against crossing, truncation, LSB", lambda s: _range(s["truncation_lsb"])),
    ]
    corners = list(summaries)
    head_width = max(len(label) for label, _ in rows)
    cells = [[format(summaries[corner]) for corner in corners] for _, format in rows]
    width = max(max(len(corner) for corner in corners), *(len(cell) for row in cells for cell in row))
    rule = "=" * head_width + "  " + "  ".join("=" * width for _ in corners)
    lines = [
        f".. Written by purcal/sweep.py (make sweep) at {commit()} from the model bench at each corner",
        f".. (signoff sim, extracted capbank) and the sweep's output in {out_dir}; not edited by hand.",
        "",
        rule,
        "Figure".ljust(head_width) + "  " + "  ".join(corner.ljust(width) for corner in corners),
        rule,
    ]
    for (label, _), row in zip(rows, cells):
        lines.append(label.ljust(head_width) + "  " + "  ".join(cell.ljust(width) for cell in row))
    lines += [rule, ""]
    return "\n".join(line.rstrip() for line in lines)


def draw(sweep_dir, doc_dir, corners=CORNERS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep_dir, doc_dir = Path(sweep_dir), Path(doc_dir)
    sweeps, summaries = {}, {}
    for corner in corners:
        path = sweep_dir / "out" / f"{corner}.log"
        log = sweep_dir / f"sim_{corner}.log"
        for name in (path, log):
            if not name.is_file():
                raise BenchError(f"no file {name}; run make sweep first")
        sweeps[corner] = read_sweep(path.read_text(), str(path))
        summaries[corner] = summary(sweeps[corner])
        summaries[corner]["bench"] = bench_figures(log.read_text(), corner, str(log))
    (doc_dir / TABLE).write_text(table(summaries, sweep_dir))

    figure, (codes, spread) = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=100)
    for corner in corners:
        rows = sweeps[corner]["fsel"]
        line, = codes.plot([row[0] for row in rows], [row[3] for row in rows], label=corner, linewidth=1)
        rows = sweeps[corner]["lp_fsel"]
        codes.plot([row[0] for row in rows], [row[3] for row in rows], color=line.get_color(),
                   linestyle="--", linewidth=1)
    codes.set_xlabel("FSEL")
    codes.set_ylabel("calibrated cutoff error (%)")
    codes.set_title("64 FSEL codes, each corner's RC (dashed: low power)", fontsize=9)
    codes.legend(fontsize=7)
    codes.grid(alpha=0.3)
    steps = inside(sweeps["tt"]["spread"])
    spread.plot([row[0] for row in steps], [row[6] for row in steps], linewidth=0.8, label="trim with half unit (rounds)")
    spread.plot([row[0] for row in steps], [row[7] for row in steps], linewidth=0.8, label="half unit out (truncates)")
    spread.set_xlabel("RC product against tt")
    spread.set_ylabel("2.2 MHz cutoff error (%)")
    spread.set_title("RC spread in 0.1 LSB steps, tt parameters", fontsize=9)
    spread.legend(fontsize=7)
    spread.grid(alpha=0.3)
    figure.suptitle("model sweep (make sweep): model bench parameters, extracted capbank", fontsize=9)
    figure.tight_layout()
    figure.savefig(doc_dir / PLOT)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not (argv[:1] == ["run"] and len(argv) == 2 or argv[:1] == ["draw"] and len(argv) == 3):
        sys.exit(__doc__)
    try:
        if argv[0] == "run":
            run(argv[1])
        else:
            draw(argv[1], argv[2])
    except BenchError as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main()
