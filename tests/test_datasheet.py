import json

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
