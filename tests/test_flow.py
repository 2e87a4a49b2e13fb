"""Report reading of flow/run_flow.py."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return run_flow.read_text(CASES / name)


# Slacks

def test_flow_report_worst_last():
    setup, hold = run_flow.worst_slacks(case("finish.rpt"))
    assert setup == (14.23, "slow")
    assert hold == (0.19, "fast")


def test_worst_first_and_negative():
    setup, hold = run_flow.worst_slacks(case("finish_worst_first.rpt"))
    assert setup == (-0.35, "fast")
    assert hold == (0.05, "slow")


@pytest.mark.parametrize("name", ["finish_garbled.rpt", "finish_no_max.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(case(name))


def test_missing_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_text(CASES / "no_such_report.rpt")


# Routing violations

def test_flow_log_converged():
    assert run_flow.route_violations(case("route.log")) == 0


def test_last_iteration_counts():
    assert run_flow.route_violations(case("route_open.log")) == 5


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log",
                                  "route_no_count.log"])
def test_bad_log_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(case(name))


# Corners and derate of the final timing

def test_final_setup():
    log = "read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n"
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    run_flow.check_setup(log, sdc)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_setup(log.splitlines()[0], sdc)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_setup(log, sdc.splitlines()[0])
