import json
import os

import pytest

from purcal import run_time


def record(folder, name, start, seconds, command="cd /x && stdbuf -oL ngspice -b run.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    cmd = folder / f"{name}.cmd"
    log = folder / name
    cmd.write_text(command + "\n")
    log.write_text("log\n")
    os.utime(cmd, (start, start))
    os.utime(log, (start + seconds, start + seconds))


@pytest.fixture
def signoff_folder(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {}}}))
    record(tmp_path / "spec" / "filter" / "tt", "command.log", 1000, 300)
    record(tmp_path / "spec" / "filter" / "tt", "post.log", 1400, 2)
    record(tmp_path / "spec" / "im3" / "ss_cold", "run.log", 1000, 730)
    return tmp_path


def test_sums_every_run(signoff_folder, capsys):
    seconds = run_time.run_seconds(signoff_folder)
    assert sorted(seconds.values()) == [2, 300, 730]
    run_time.main([str(signoff_folder)])
    assert capsys.readouterr().out.splitlines()[-1] == "sign-off runs: 17.2 core-minutes"


def test_a_fault_rerun_counts_only_its_own_runs(signoff_folder):
    fault = signoff_folder / "faults" / "miller"
    record(fault, "run.log", 2000, 900, "cd /copy && /opt/signoff/bin/signoff run signoff/purcal.toml --only =spec")
    record(fault / "run" / "spec" / "loop" / "tt_ccode_0", "run.log", 2100, 60)
    assert sum(run_time.run_seconds(signoff_folder).values()) == 300 + 2 + 730 + 60


def test_missing_or_garbled_report_fails(signoff_folder):
    (signoff_folder / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(run_time.RunTimeError, match="not a signoff report"):
        run_time.run_seconds(signoff_folder)
    (signoff_folder / "report.json").unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        run_time.main([str(signoff_folder)])


def test_a_run_without_its_log_fails(signoff_folder):
    (signoff_folder / "spec" / "im3" / "ss_cold" / "run.log").unlink()
    with pytest.raises(run_time.RunTimeError, match="left no log"):
        run_time.run_seconds(signoff_folder)


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {}}}))
    with pytest.raises(run_time.RunTimeError, match="no tool run"):
        run_time.run_seconds(tmp_path)


def test_table_by_bench(signoff_folder, capsys):
    record(signoff_folder / "spec" / "filter" / "ss_cold_sample_1", "command.log", 1000, 120)
    rows = run_time.bench_table([signoff_folder])
    assert rows[0] == ("im3", 1, pytest.approx(730 / 60), 730)
    assert rows[1] == ("filter", 2, pytest.approx(422 / 60), 302)
    run_time.main(["--benches", str(signoff_folder)])
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["im3", "1", "12.2", "730"]


def test_table_names_other_runs_by_their_folder(signoff_folder):
    record(signoff_folder / "drc" / "capbank", "run.log", 1000, 5)
    assert ("drc/capbank", 1, pytest.approx(5 / 60), 5) in run_time.bench_table([signoff_folder])
