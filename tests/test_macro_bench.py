"""Macro wiring bench: capacitors of the flat macro against its blocks"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "macro"
SCRIPT = ROOT / "scripts" / "macro_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import macro_bench  # noqa: E402


def run(case):
    print(f"running the macro bench on {case}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


# 3 + 0.02 + 0.1 + 0.3 + 0.5 fF on the node, 1.5 fF of it in the blocks; the
# sense_b drive is left out of the logic coupling, reset is not
def test_known_answers():
    code, figures, _ = run("known.spice")
    assert code == 0
    assert figures["node_total_ff"] == pytest.approx(3.92, abs=1e-3)
    assert figures["node_wiring_ff"] == pytest.approx(2.42, abs=1e-3)
    assert figures["node_logic_coupling_ff"] == pytest.approx(0.1, abs=1e-4)
    assert figures["outp_wiring_ff"] == pytest.approx(10.0, abs=1e-3)
    assert figures["outn_wiring_ff"] == pytest.approx(12.0, abs=1e-3)
    assert figures["output_asymmetry_ff"] == pytest.approx(2.0, abs=1e-3)


# the larger output is found in either order
def test_asymmetry_either_way():
    code, figures, _ = run("outputs_swapped.spice")
    assert code == 0
    assert figures["output_asymmetry_ff"] == pytest.approx(2.0, abs=1e-3)


# the worst logic line is picked whichever of the two is larger
def test_worst_coupling_either_way():
    code, figures, _ = run("second_worst.spice")
    assert code == 0
    assert figures["node_logic_coupling_ff"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("case", ["no_preamp.spice", "garbled.spice", "no_node.spice", "no_logic.spice", "missing.spice"])
def test_bad_input_fails(case):
    code, figures, error = run(case)
    assert code != 0
    assert not figures
    assert "macro bench" in error


def test_scale_letters():
    bench = macro_bench
    assert bench.farads("2f") == pytest.approx(2e-15)
    assert bench.farads("2e-15") == pytest.approx(2e-15)
    assert bench.farads("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(bench.BenchError):
        bench.farads("-1f")
