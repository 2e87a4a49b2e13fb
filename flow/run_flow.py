"""Search logic through the stock OpenROAD flow: worst slacks and routing violations."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE_PATH = Path("ihp-sg13g2") / "afc_sar" / "base"
NUM_CORES = 2

SECTION = re.compile(r"^finish report_checks -path_delay (min|max)$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{where}: '{text}' is not finite")
    return value


# Report reading

def worst_slacks(report):
    """Worst (slack, corner) of the max and min path checks of 6_finish.rpt."""
    paths = {"max": [], "min": []}
    section = None
    corner = None
    for number, line in enumerate(report.splitlines(), start=1):
        header = SECTION.match(line.strip())
        if header:
            section = header.group(1)
            corner = None
            continue
        if line.startswith("====="):
            section = None
            continue
        if section is None:
            continue
        corner_line = CORNER.match(line)
        if corner_line:
            corner = corner_line.group(1)
            continue
        if "slack (" in line:
            slack_line = SLACK.match(line)
            if not slack_line:
                raise FlowError(f"line {number} of the finish report can't be read: {line.strip()}")
            if corner is None:
                raise FlowError(f"line {number} of the finish report: a slack with no corner")
            slack = parse_number(slack_line.group(1), f"line {number} of the finish report")
            paths[section].append((slack, corner))
            corner = None
    worst = {}
    for check, found in paths.items():
        if not found:
            raise FlowError(f"the finish report has no -path_delay {check} paths")
        worst[check] = min(found)
    return worst["max"], worst["min"]


def route_violations(log):
    """Violation count after the last detailed-routing iteration of 5_2_route.log."""
    counts = []
    for number, line in enumerate(log.splitlines(), start=1):
        if line.startswith("[INFO DRT-0199]"):
            match = VIOLATIONS.match(line)
            if not match:
                raise FlowError(f"line {number} of the routing log can't be read: {line.strip()}")
            text = match.group(1)
            if not text.isdigit():
                raise FlowError(f"line {number} of the routing log: '{text}' is not a count")
            counts.append(int(text))
    if not counts:
        raise FlowError("the routing log has no violation count")
    if ROUTE_DONE not in log:
        raise FlowError("the routing log does not show detailed routing complete")
    return counts[-1]


def check_setup(final_log, final_sdc):
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", final_log, re.MULTILINE):
            raise FlowError(f"the final timing did not load the {corner} corner")
    for derate in ("-early 0.95", "-late 1.05"):
        if not re.search(rf"^set_timing_derate {derate}0*\s*$", final_sdc, re.MULTILINE):
            raise FlowError(f"the final SDC has no set_timing_derate {derate}")


# Flow run

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder / STAGE_PATH, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"

    # make runs in the work folder, because the final extraction leaves a file in its own
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = [line.strip() for line in read_text(log_path).splitlines() if line.strip()]
        errors = [line for line in lines if re.search(r"\bERROR\b|\bError\b", line)]
        first = (errors or lines or ["empty log"])[0 if errors else -1]
        raise FlowError(f"make finish exited with {result.returncode} ({first}), see {log_path}")

    for name in ("6_final.odb", "6_final.gds"):
        if not (work / "results" / STAGE_PATH / name).is_file():
            raise FlowError(f"the flow made no {name}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        run_flow(work)
        logs = work / "logs" / STAGE_PATH
        check_setup(read_text(logs / "6_report.log"),
                    read_text(work / "results" / STAGE_PATH / "6_final.sdc"))
        setup, hold = worst_slacks(read_text(work / "reports" / STAGE_PATH / "6_finish.rpt"))
        violations = route_violations(read_text(logs / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup[0]:g}")
    print(f"hold_slack_ns = {hold[0]:g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
