"""Report reading of flow/run_flow.py."""

import importlib.util
import re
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


# Constraints

def rtl_ports(direction):
    text = (ROOT / "rtl" / "afc_sar.sv").read_text()
    return re.findall(rf"^\s*{direction}\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", text, re.MULTILINE)


def constrained_ports(sdc, command):
    found = set()
    for line in sdc.splitlines():
        if line.startswith(command):
            ports = line.split("[get_ports ", 1)[1].rsplit("]", 1)[0]
            found.update(ports.strip("{}").split())
    return {port.removesuffix("[*]") for port in found}


def test_every_input_but_the_clock_has_both_delays():
    sdc = (ROOT / "flow" / "afc_sar.sdc").read_text()
    inputs = set(rtl_ports("input")) - {"CLK"}
    assert {"FSEL", "LOWP"} <= inputs
    assert constrained_ports(sdc, "set_input_delay -clock CLK -max") == inputs
    assert constrained_ports(sdc, "set_input_delay -clock CLK -min") == inputs
    assert constrained_ports(sdc, "set_driving_cell") == inputs


def test_outputs_take_the_delays_of_all_outputs():
    sdc = (ROOT / "flow" / "afc_sar.sdc").read_text()
    assert "LP" in rtl_ports("output")
    assert re.search(r"(?m)^set_output_delay -clock CLK -max \S+ \[all_outputs\]$", sdc)
    assert re.search(r"(?m)^set_output_delay -clock CLK -min \S+ \[all_outputs\]$", sdc)
