"""Flow bench readings against known reports"""
import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def load():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "scripts" / "flow_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench():
    return load()


@pytest.fixture
def metrics(tmp_path):
    folder = tmp_path / "metrics"
    shutil.copytree(CASES / "metrics", folder)
    return folder


def edit(folder, name, change):
    path = folder / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def slack_text(name):
    return (CASES / name).read_text()


# violation counts

def test_violations_known(bench, metrics):
    counts = bench.violations(metrics)
    assert counts == {"route_drc_errors": 1, "antenna_nets": 2, "placement_violations": 4,
                      "max_slew_violations": 8, "max_cap_violations": 16, "max_fanout_violations": 32}
    assert sum(counts.values()) == 63


def test_flow_figures_known(bench, metrics):
    figures = bench.flow_figures(metrics)
    assert figures["cells"] == 127
    assert figures["die_area_um2"] == 3600
    assert figures["setup_ws_ns"] == pytest.approx(-0.0412)


def test_missing_report_fails(bench, metrics):
    (metrics / "5_3_fillcell.json").unlink()
    with pytest.raises(SystemExit, match="no metrics file"):
        bench.violations(metrics)


def test_missing_key_fails(bench, metrics):
    edit(metrics, "5_2_route.json", lambda data: data.pop("detailedroute__antenna__violating__nets"))
    with pytest.raises(SystemExit, match="has no"):
        bench.violations(metrics)


@pytest.mark.parametrize("value", ["N/A", None, 1.5, -1, True])
def test_garbled_count_fails(bench, metrics, value):
    edit(metrics, "5_2_route.json", lambda data: data.update({"detailedroute__route__drc_errors": value}))
    with pytest.raises(SystemExit):
        bench.violations(metrics)


def test_unreadable_report_fails(bench, metrics):
    (metrics / "6_report.json").write_text('{"finish__timing__drv__max_slew": 0,')
    with pytest.raises(SystemExit, match="not JSON"):
        bench.violations(metrics)


def test_garbled_flow_figure_fails(bench, metrics):
    edit(metrics, "6_report.json", lambda data: data.update({"finish__design__die__area": "3600 um2"}))
    with pytest.raises(SystemExit, match="not a number"):
        bench.flow_figures(metrics)


# corner slacks

def test_slacks_known(bench):
    slacks = bench.corner_slacks(slack_text("slacks_slow_worse.log"))
    assert slacks["slow", "setup"] == pytest.approx(-0.0412)
    assert slacks["slow", "hold"] == pytest.approx(0.40328, rel=1e-4)
    assert slacks["fast", "setup"] == pytest.approx(4.80797, rel=1e-4)
    assert slacks["fast", "hold"] == pytest.approx(0.15816, rel=1e-4)


@pytest.mark.parametrize("case, setup_corner, hold_corner", [
    ("slacks_slow_worse.log", "slow", "fast"),
    ("slacks_fast_worse.log", "fast", "slow"),
])
def test_worst_of_corners(bench, case, setup_corner, hold_corner):
    slacks = bench.corner_slacks(slack_text(case))
    assert bench.worst(slacks, "setup") == (pytest.approx(-0.0412), setup_corner)
    assert bench.worst(slacks, "hold") == (pytest.approx(0.15816, rel=1e-4), hold_corner)


@pytest.mark.parametrize("case", ["slacks_slow_worse.log", "slacks_fast_worse.log"])
def test_agreement_with_flow(bench, metrics, case):
    bench.check_agreement(bench.corner_slacks(slack_text(case)), bench.flow_figures(metrics))


def test_disagreement_with_flow_fails(bench, metrics):
    edit(metrics, "6_report.json", lambda data: data.update({"finish__timing__setup__ws": 0.0412}))
    with pytest.raises(SystemExit, match="flow's metrics"):
        bench.check_agreement(bench.corner_slacks(slack_text("slacks_slow_worse.log")), bench.flow_figures(metrics))


@pytest.mark.parametrize("old, new", [
    ("slack fast hold 1.5815887488557223e-10", ""),
    ("slack fast hold 1.5815887488557223e-10", "slack fast hold 1.58e-10x"),
    ("slack fast hold 1.5815887488557223e-10", "slack fast hold nan"),
    ("slack fast setup 4.8079717984705894e-9", "slack fast setup 1e+30"),
    ("slack fast hold 1.5815887488557223e-10", "slack typical hold 1.58e-10"),
    ("slack fast hold 1.5815887488557223e-10", "slack slow hold 1.58e-10"),
])
def test_garbled_slacks_fail(bench, old, new):
    text = slack_text("slacks_slow_worse.log")
    assert old in text
    with pytest.raises(SystemExit):
        bench.corner_slacks(text.replace(old, new))


@pytest.mark.parametrize("new", ["constraints incomplete", ""])
def test_unchecked_constraints_fail(bench, new):
    text = slack_text("slacks_fast_worse.log").replace("constraints complete", new)
    with pytest.raises(SystemExit, match="untimed"):
        bench.corner_slacks(text)


def test_no_slacks_fail(bench):
    with pytest.raises(SystemExit, match="no slack"):
        bench.corner_slacks("constraints complete\nError: corner_slacks.tcl, 30 invalid command name\n")


# running the flow

def test_failed_flow_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 2))
    with pytest.raises(SystemExit, match="failed with code 2"):
        bench.make(tmp_path, [], tmp_path / "flow.log")


def test_missing_flow_home_fails(bench, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        bench.flow_environment()
