import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "split", Path(__file__).resolve().parents[1] / "runs" / "residual" / "split.py")
split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(split)


def test_replica_ac_reads_codes_and_capacitances(tmp_path):
    (tmp_path / "run.log").write_text("code 0\ncrep = 1.18e+01\ncbank = 1.03e+01\n"
                                      "code 127\ncrep = 2.33e+01\ncbank = 2.17e+01\n")
    codes, crep, cbank = split.replica_ac(tmp_path)
    assert list(codes) == [0, 127]
    assert list(crep - cbank) == pytest.approx([1.5, 1.6])


def test_replica_ac_refuses_an_unpaired_log(tmp_path):
    (tmp_path / "run.log").write_text("code 0\ncrep = 1.18e+01\ncode 127\ncrep = 2.33e+01\ncbank = 2.17e+01\n")
    with pytest.raises(SystemExit, match="do not pair up"):
        split.replica_ac(tmp_path)
