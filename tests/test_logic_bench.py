import shutil
import subprocess
from pathlib import Path

import pytest

from purcal import logic_bench

ROOT = Path(__file__).resolve().parent.parent
UNRESET_PATCH = Path(__file__).parent / "cases" / "logic" / "unreset_output.patch"
LOWP_FAULT = Path(__file__).parent / "faults" / "lowp_gate_fsel32.patch"

LOGIC_OUTPUT = """\
sweep: 64 RC spreads from 0.55 to 1.60, 9 at code 127, 17 at code 0
FAIL sweep rc_scale 0.7000: CODE 127, model 120
checks: 458
failures = 2
benches/logic_tb.sv:295: $finish called at 751627500 (1ps)
"""

RESET_OUTPUT = """\
clock running, 19 of 19 unknown before reset, unknown after reset: CAL_SAT
unknown_outputs = 1
"""


# reading the figures

def test_known_output_gives_its_counts():
    assert logic_bench.read_figure(LOGIC_OUTPUT, "failures") == 2
    assert logic_bench.read_figure(RESET_OUTPUT, "unknown_outputs") == 1
    assert logic_bench.read_figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("text, message", [
    ("checks: 458\n", "no 'failures = N' line"),
    ("failures = \n", "is not a count"),
    ("failures = two\n", "is not a count"),
    ("failures = -1\n", "is not a count"),
    ("failures = 1.5\n", "is not a count"),
    ("failures = 0\nfailures = 3\n", "printed 2 times"),
    ("FAIL check failures = 0 ignored\n", "no 'failures = N' line"),
])
def test_missing_or_garbled_line_fails(text, message):
    with pytest.raises(logic_bench.LogicBenchError, match=message):
        logic_bench.read_figure(text, "failures")


def test_command_prints_both_figures_and_relays_the_benches(monkeypatch, capsys, tmp_path):
    outputs = {"benches/logic_tb.sv": LOGIC_OUTPUT, "benches/logic_reset_tb.sv": RESET_OUTPUT}
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, root, work: outputs[bench])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic_bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 2", "unknown_outputs = 1"]
    assert "FAIL sweep rc_scale 0.7000: CODE 127, model 120" in lines
    assert not any("$finish" in line for line in lines)


def test_command_fails_in_one_line_without_its_sources(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit, match=r"^logic_bench: model/nominal_params.sv is missing$"):
        logic_bench.main()


def test_command_fails_on_a_bench_without_its_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, root, work: "checks: 458\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no 'failures = N' line"):
        logic_bench.main()


# Icarus runs

def project_copy(folder):
    for source in (*logic_bench.SOURCES, *(bench for _, bench in logic_bench.BENCHES)):
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    return folder


def test_reset_test_counts_an_unreset_output(tmp_path):
    copy = project_copy(tmp_path / "copy")
    subprocess.run(["patch", "-s", "-p1", "-i", str(UNRESET_PATCH)], cwd=copy, check=True)
    output = logic_bench.run_bench("benches/logic_reset_tb.sv", copy, tmp_path / "run")

    # CAL_SAT stays unknown in each of the three cases: clock running, stopped low, stopped high
    assert logic_bench.read_figure(output, "unknown_outputs") == 3
    assert output.count("unknown after reset: CAL_SAT\n") == 3


def test_compile_error_fails_in_one_line(tmp_path):
    copy = project_copy(tmp_path / "copy")
    rtl = copy / "rtl" / "afc_sar.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    with pytest.raises(logic_bench.LogicBenchError, match=r"^iverilog failed on benches/logic_tb.sv: "):
        logic_bench.run_bench("benches/logic_tb.sv", copy, tmp_path / "run")


def test_bench_counts_a_low_power_gate_decoding_fsel_32(tmp_path):
    copy = project_copy(tmp_path / "copy")
    subprocess.run(["patch", "-s", "-p1", "-i", str(LOWP_FAULT)], cwd=copy, check=True)
    output = logic_bench.run_bench("benches/logic_tb.sv", copy, tmp_path / "run")
    failures = [line for line in output.splitlines() if line.startswith("FAIL ")]
    assert logic_bench.read_figure(output, "failures") == len(failures) > 0
    assert "FAIL RST_N low, clock running: LP 1 at FSEL 17 and LOWP 1" in failures
    assert all(": LP 1 at FSEL " in line for line in failures)
