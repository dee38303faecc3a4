"""Run-time table and recorded runs against known inputs"""
import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(out, bench, run, start, end):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


# bench run times

def test_times_known(tmp_path):
    times = load("run_times")
    run_folder(tmp_path, "spike", "typical", 1000, 1052)
    run_folder(tmp_path, "spike", "fast_hot", 1000, 1130)
    run_folder(tmp_path, "cmfb", "typical", 2000, 2004)
    found = times.bench_times(tmp_path)
    assert sorted(found["spike"]) == [52, 130]
    assert found["cmfb"] == [4]


def test_times_missing_log_fails(tmp_path):
    times = load("run_times")
    run_folder(tmp_path, "spike", "typical", 1000, 1052)
    (tmp_path / "spec" / "spike" / "typical" / "run.log").unlink()
    with pytest.raises(SystemExit):
        times.bench_times(tmp_path)


# recorded runs

def fake_signoff(table, code=0, said="SIGNOFF PASS"):
    def run(argv, **kwargs):
        out = Path(argv[argv.index("--out") + 1])
        if table is not None:
            (out / "spec").mkdir(parents=True)
            (out / "spec" / "table.md").write_text(table)
        return subprocess.CompletedProcess(argv, code, said, "")
    return run


def test_record_keeps_rows(tmp_path, monkeypatch):
    record = load("record")
    monkeypatch.chdir(tmp_path)
    table = "| Row | Limit |\n|---|---|\n| gain | at least 6 | 8.6 | | typical | | | met |\n"
    monkeypatch.setattr(record.subprocess, "run", fake_signoff(table))
    rows = record.run(record.RECORDS["crossings"] | {"name": "crossings"}, "preamp", "fast_hot_low", 1)
    assert rows == ["| gain | at least 6 | 8.6 | | typical | | | met |"]


def test_record_failed_run_is_a_failed_row(tmp_path, monkeypatch):
    record = load("record")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(record.subprocess, "run", fake_signoff(None, code=1, said="ngspice stopped"))
    rows = record.run(record.RECORDS["crossings"] | {"name": "crossings"}, "preamp", "fast_hot_low", 1)
    assert len(rows) == 1 and rows[0].endswith("| failed |") and "ngspice stopped" in rows[0]
