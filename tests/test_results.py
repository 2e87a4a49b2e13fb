import json

import pytest

from purcal import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | -1.2 | % | ss_cold sample 3 | -1.2 | 0.4 | met on the extracted layout |
"""
VALUES = """row,where,value,unit,netlist
fc_2m2,tt,0.4,%,extracted
fc_2m2,ss_cold sample 3,-1.2,%,extracted
fc_2m2,ss_cold sample 1,-0.3,%,extracted
fc_2m2,ss_cold,-0.9,%,extracted
pm,tt ccode=0,81.6,deg,schematic
"""
CORNERS = ["tt", "ss_cold", "ff_hot"]


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    return tmp_path


def test_ranges_by_corner(folder):
    ranges = results.corner_ranges(folder, CORNERS)
    assert ranges["fc_2m2"]["ss_cold"] == (-1.2, -0.3, 3)
    assert ranges["fc_2m2"]["tt"] == (0.4, 0.4, 1)
    assert ranges["pm"] == {"tt": (81.6, 81.6, 1)}


def test_ranges_take_the_least_and_greatest_in_either_order(folder):
    lines = VALUES.splitlines()
    (folder / "spec" / "values.csv").write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert results.corner_ranges(folder, CORNERS)["fc_2m2"]["ss_cold"] == (-1.2, -0.3, 3)


def test_layout_figures_get_their_own_column(folder):
    with open(folder / "spec" / "values.csv", "a") as stream:
        stream.write("area,the bounding box of capbank,36638.77,um2,extracted\n")
    ranges = results.corner_ranges(folder, CORNERS)
    assert ranges["area"] == {"layout": (36638.77, 36638.77, 1)}
    table = results.corner_table(ranges, CORNERS)
    assert table[0] == "| Row | tt | ss_cold | ff_hot | layout |"
    assert "| area |  |  |  | 3.664e+04 |" in table


def test_corner_table_leaves_unrun_corners_empty(folder):
    table = results.corner_table(results.corner_ranges(folder, CORNERS), CORNERS)
    assert table[0] == "| Row | tt | ss_cold | ff_hot |"
    assert table[2] == "| fc_2m2 | 0.4 | -1.2 to -0.3 (3) |  |"


def test_section_has_the_verdict_and_the_table_as_signoff_wrote_it(folder):
    text = results.section([str(folder)], CORNERS)
    assert "SIGNOFF OPEN" in text
    assert TABLE.splitlines()[2] in text


def test_marker_replacement_keeps_the_rest():
    text = f"# A\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_between(text, "new") == f"# A\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_between("# A\n", "new")


@pytest.mark.parametrize("name, text, message", [
    ("table.md", "| Row | Value |\n|---|---|\n| a | 1 |\n", "not a spec table"),
    ("table.md", TABLE + "| broken | row |\n", "eight columns"),
    ("values.csv", VALUES + "fc_2m2,nokit_hot,1.0,%,extracted\n", "names no corner"),
    ("values.csv", VALUES + "fc_2m2,tt,1.0x,%,extracted\n", "not a number"),
    ("values.csv", "a,b\n1,2\n", "no row, where and value"),
])
def test_a_garbled_input_fails(folder, name, text, message):
    (folder / "spec" / name).write_text(text)
    with pytest.raises(results.ResultsError, match=message):
        results.section([str(folder)], CORNERS)


def test_a_missing_input_fails(folder):
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.section([str(folder)], CORNERS)
    (folder / "report.json").write_text("{}")
    with pytest.raises(results.ResultsError, match="not a signoff report"):
        results.verdict(folder)


def test_main_writes_between_the_markers(folder, tmp_path):
    target = tmp_path / "README.md"
    target.write_text(f"# purcal\n{results.BEGIN}\n{results.END}\n")
    results.main([str(target), str(folder), "--corners", "tt,ss_cold,ff_hot"])
    assert "| fc_2m2 | 0.4 | -1.2 to -0.3 (3) |  |" in target.read_text()
    with pytest.raises(SystemExit, match="no signoff folder"):
        results.main([str(target), "--corners", "tt"])
