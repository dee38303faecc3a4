"""Sequencer bench script: its figures and exit codes"""
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
SCRIPT = ROOT / "scripts" / "logic_bench.py"


def load():
    spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


def run_script(folder, path, script=SCRIPT, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"} | {"PATH": str(path)}
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    print(f"running {script.name} in {folder}")
    return subprocess.run([sys.executable, str(script), str(folder)], env=env, capture_output=True, text=True)


def figures(stdout):
    return [line for line in stdout.splitlines() if line.startswith(("failures", "unknown_outputs"))]


# figure lines

def test_figure_known():
    bench = load()
    assert bench.figure(case("logic_bench_faulty.log"), "failures") == 17
    assert bench.figure(case("logic_reset_unknown.log"), "unknown_outputs") == 5


def test_figure_of_the_other_bench_is_missing():
    bench = load()
    with pytest.raises(SystemExit):
        bench.figure(case("logic_bench_faulty.log"), "unknown_outputs")
    with pytest.raises(SystemExit):
        bench.figure(case("logic_reset_unknown.log"), "failures")


def test_figure_cut_off_bench_fails():
    with pytest.raises(SystemExit, match="no 'failures = N' line"):
        load().figure(case("logic_bench_cut.log"), "failures")


def test_figure_garbled_fails():
    with pytest.raises(SystemExit, match="garbled"):
        load().figure(case("logic_bench_garbled.log"), "failures")


def test_figure_given_twice_fails():
    with pytest.raises(SystemExit, match="expected one"):
        load().figure(case("logic_bench_twice.log"), "failures")


# exit codes with stand-in simulators

def stand_ins(folder, compile_code=0, bench="logic_bench_faulty.log", run_code=0):
    # The stand-ins run with nothing else on PATH.
    cat = shutil.which("cat")
    tools = folder / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text(f"#!/bin/sh\nexit {compile_code}\n")
    (tools / "vvp").write_text(
        "#!/bin/sh\n"
        f'case "$2" in *reset*) {cat} "{CASES / "logic_reset_unknown.log"}" ;; *) {cat} "{CASES / bench}" ;; esac\n'
        f"exit {run_code}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    return tools


def test_exit_known(tmp_path):
    run = run_script(tmp_path / "run", stand_ins(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == ["failures = 17", "unknown_outputs = 5"]
    assert (tmp_path / "run" / "tfs_sequencer_tb.log").exists()


def test_exit_works_in_signoff_dir(tmp_path):
    run = run_script(tmp_path / "ignored", stand_ins(tmp_path), signoff_dir=tmp_path / "signoff")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "signoff" / "tfs_sequencer_reset_tb.log").exists()
    assert not (tmp_path / "ignored").exists()


def test_exit_missing_simulator_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    run = run_script(tmp_path / "run", tmp_path / "empty")
    assert run.returncode != 0
    assert "iverilog" in run.stderr and "vvp" in run.stderr
    assert figures(run.stdout) == []


def test_exit_compile_failure_fails(tmp_path):
    run = run_script(tmp_path / "run", stand_ins(tmp_path, compile_code=1))
    assert run.returncode != 0
    assert "iverilog exited with 1" in run.stderr
    assert figures(run.stdout) == []


def test_exit_crashed_bench_fails(tmp_path):
    run = run_script(tmp_path / "run", stand_ins(tmp_path, bench="logic_bench_cut.log", run_code=1))
    assert run.returncode != 0
    assert "vvp exited with 1" in run.stderr


def test_exit_missing_line_fails(tmp_path):
    run = run_script(tmp_path / "run", stand_ins(tmp_path, bench="logic_bench_cut.log"))
    assert run.returncode != 0
    assert figures(run.stdout) == []


def test_exit_garbled_line_fails(tmp_path):
    run = run_script(tmp_path / "run", stand_ins(tmp_path, bench="logic_bench_garbled.log"))
    assert run.returncode != 0
    assert figures(run.stdout) == []


# Icarus on the sequencer

def copy_with(folder, patch=None):
    """The sequencer, its benches and the script in FOLDER, with PATCH applied."""
    shutil.copytree(ROOT / "logic", folder / "logic")
    (folder / "scripts").mkdir()
    shutil.copy(SCRIPT, folder / "scripts")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True, capture_output=True)
    return folder / "scripts" / SCRIPT.name


def test_icarus_sequencer(tmp_path):
    run = run_script(tmp_path / "run", os.environ["PATH"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout) == ["failures = 0", "unknown_outputs = 0"]


def test_icarus_counts_busy_without_reset(tmp_path):
    script = copy_with(tmp_path / "copy", "busy_without_reset.patch")
    run = run_script(tmp_path / "run", os.environ["PATH"], script=script)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "unknown_outputs = 5" in figures(run.stdout)
