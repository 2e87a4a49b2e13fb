import json
import shutil
from pathlib import Path

import pytest

from purcal import datasheet
from purcal.results import ResultsError

LIMITS = """
kind = "models"
[[spec]]
name = "fc_2m2"
about = "Calibrated cutoff error at the 2.2 MHz code"
figure = "filter.fc_err_2m2_pct"
min = -4.0
max = 4.0
unit = "%"
samples = 10
corners = ["tt", "ss_cold"]
reason = "samples"

[[spec]]
name = "model_fc"
about = "Model cutoff against transistors"
figure = "model.fc_diff_pct"
min = -2.0
max = 2.0
unit = "%"
corners = ["tt"]
reason = "tt"

[[spec]]
name = "pm"
about = "Phase margin"
figure = "loop.pm_deg"
min = 60.0
unit = "deg"
"""
CONFIG = 'include = "{limits}"\n'
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | -1.2 | % | ss_cold sample 3 | -1.2 | 0.4 | met |
| Model cutoff against transistors | at least -2, at most 2 | 0.35 | % | tt | 0.35 | 0.35 | met |
| Phase margin | at least 60 | 68 | deg | ff_cold | 68 | 81 | met |
"""
VALUES = """row,where,value,unit,netlist
fc_2m2,tt sample 1,0.4,%,schematic
fc_2m2,tt sample 2,0.2,%,schematic
fc_2m2,ss_cold sample 3,-1.2,%,schematic
model_fc,tt,0.35,%,schematic
pm,tt ccode=0,75,deg,schematic
pm,tt ccode=127,81,deg,schematic
pm,ff_cold ccode=127,68,deg,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return tmp_path


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 9]]


def test_rows_get_min_typ_max_limit_and_source(project):
    out = project / "table.rst"
    datasheet.main([str(out), "--run", "CI of abc", f"{project / 'config.toml'}={project / 'run'}"])
    text = out.read_text()
    assert text.startswith(".. Written by purcal/datasheet.py (make datasheet) from CI of abc")
    assert cells(text, "fc_2m2") == ["Calibrated cutoff error at the 2.2 MHz code", "-1.2", "0.3 (mean of 2)",
                                     "0.4", ">= -4, <= 4", "%", "met",
                                     "schematic blocks, extracted capbank; bench filter, tt, ss_cold, "
                                     "10 mismatch samples"]
    assert cells(text, "model_fc")[1:4] == ["0.35", "0.35", "0.35"]
    assert cells(text, "model_fc")[7].startswith("model, parameters from the model bench")
    assert cells(text, "pm")[1:5] == ["68", "75 to 81", "81", ">= 60"]
    assert cells(text, "pm")[7].endswith("bench loop, tt, ff_cold")


def test_row_missing_from_the_spec_table_fails(project):
    folder = project / "run"
    (folder / "spec" / "table.md").write_text("\n".join(TABLE.splitlines()[:-1]) + "\n")
    with pytest.raises(ResultsError, match="row pm: no status"):
        datasheet.table(datasheet.rows_of([project / "config.toml"]), datasheet.values_of(folder),
                        datasheet.statuses_of(folder), "run")


def test_garbled_value_fails(project):
    folder = project / "run"
    (folder / "spec" / "values.csv").write_text(VALUES.replace("0.35", "zero"))
    with pytest.raises(ResultsError, match="not a number"):
        datasheet.values_of(folder)


def test_missing_folder_exits_non_zero(project):
    with pytest.raises(SystemExit) as stopped:
        datasheet.main([str(project / "out.rst"), "--run", "x", f"{project / 'config.toml'}={project / 'nothing'}"])
    assert "cannot read" in str(stopped.value.code)


# low-power table

LOW_POWER = Path(__file__).parent / "cases" / "datasheet_lp"


def _names(text):
    return [line.split("- ", 1)[1] for line in text.splitlines() if line.startswith("   * - ")][1:]


def test_low_power_rows_go_to_their_own_table(tmp_path):
    full, low = tmp_path / "full.rst", tmp_path / "low.rst"
    datasheet.main([str(full), "--run", "CI of abc", "--lowpower", str(low),
                    f"{LOW_POWER / 'config.toml'}={LOW_POWER / 'run'}"])
    assert _names(full.read_text()) == ["power"]
    assert _names(low.read_text()) == ["lp_fc", "lp_fc_tight", "lp_im3_tight", "lp_switch", "model_lp_fc"]
    for path in (full, low):
        assert path.read_text().startswith(
            ".. Written by purcal/datasheet.py (make datasheet) from CI of abc; not edited by hand.\n")
    text = low.read_text()
    assert cells(text, "lp_fc")[1:6] == ["-2.5", "0.7 (mean of 2)", "1", ">= -4, <= 4", "%"]
    assert cells(text, "lp_fc")[7].endswith("bench filter, tt, ss_hot, 2 mismatch samples")
    assert cells(text, "lp_switch")[1:4] == ["2e-07", "2e-07 to 6e-07", "0.003"]
    assert cells(text, "lp_switch")[7].startswith("schematic blocks, extracted capbank; bench mode")
    assert cells(text, "model_lp_fc")[7].startswith("model, parameters from the model bench")


def test_stretch_rows_say_so(tmp_path):
    full, low = tmp_path / "full.rst", tmp_path / "low.rst"
    datasheet.main([str(full), "--run", "x", "--lowpower", str(low),
                    f"{LOW_POWER / 'config.toml'}={LOW_POWER / 'run'}"])
    text = low.read_text()
    # signoff's own status already names the first; the second gets it from the configuration
    assert cells(text, "lp_fc_tight")[6] == "failed on the schematic (stretch)"
    assert cells(text, "lp_im3_tight")[6] == "met on the schematic (stretch)"
    assert cells(text, "lp_fc")[6] == "met on the schematic"


def test_without_lowpower_every_row_stays_in_one_table(tmp_path):
    out = tmp_path / "all.rst"
    datasheet.main([str(out), "--run", "x", f"{LOW_POWER / 'config.toml'}={LOW_POWER / 'run'}"])
    assert _names(out.read_text())[:2] == ["power", "lp_fc"]
    assert len(_names(out.read_text())) == 6


def test_lowpower_without_low_power_rows_fails(tmp_path, project):
    full, low = tmp_path / "full.rst", tmp_path / "low.rst"
    with pytest.raises(SystemExit) as stopped:
        datasheet.main([str(full), "--run", "x", "--lowpower", str(low),
                        f"{project / 'config.toml'}={project / 'run'}"])
    assert "no low-power rows" in str(stopped.value.code)
    assert not full.exists() and not low.exists()


def test_low_power_row_missing_from_the_spec_table_writes_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(LOW_POWER / "run", run)
    table = run / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| Model cutoff")))
    full, low = tmp_path / "full.rst", tmp_path / "low.rst"
    with pytest.raises(SystemExit) as stopped:
        datasheet.main([str(full), "--run", "x", "--lowpower", str(low),
                        f"{LOW_POWER / 'config.toml'}={run}"])
    assert "row model_lp_fc: no status" in str(stopped.value.code)
    assert not full.exists() and not low.exists()


@pytest.mark.parametrize("argv", [
    ["out.rst", "--lowpower", "low.rst", "c.toml=run"],
    ["out.rst", "--run", "x", "--lowpower"],
    ["out.rst", "--run", "x", "--lowpower", "a.rst", "--lowpower", "b.rst", "c.toml=run"],
    ["out.rst", "--run", "x", "--lowpower", "low.rst"],
])
def test_malformed_command_lines_exit_with_the_usage(argv):
    with pytest.raises(SystemExit) as stopped:
        datasheet.main(argv)
    assert "--lowpower LOW.rst" in str(stopped.value.code)
