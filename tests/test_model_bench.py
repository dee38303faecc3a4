# model characterisation bench: arithmetic, reading and deck rewriting

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def block_figures():
    figures = {}
    for bench, (_, names) in model_bench.BLOCK_BENCHES.items():
        text = (CASES / f"{bench}.log").read_text()
        figures.update(model_bench.read_figures(text, names))
    return figures


# spike-time error
def test_error_known_answer():
    assert model_bench.spike_error_pct(10.3, 10.0) == pytest.approx(3.0)


def test_error_is_a_magnitude():
    assert model_bench.spike_error_pct(9.7, 10.0) == pytest.approx(3.0)


def test_error_is_relative_to_the_transistors():
    # 5 us against 10 us is 50%, and 10 us against 5 us is 100%
    assert model_bench.spike_error_pct(5.0, 10.0) == pytest.approx(50.0)
    assert model_bench.spike_error_pct(10.0, 5.0) == pytest.approx(100.0)


def test_error_rejects_a_zero_time():
    with pytest.raises(model_bench.BenchError):
        model_bench.spike_error_pct(10.0, 0.0)


# figures printed by the benches
def test_figures_read_from_a_log():
    figures = model_bench.read_figures((CASES / "preamp.log").read_text(),
                                       ["gain_vv", "bw_mhz", "offset_mv", "psr_db"])
    assert figures == {"gain_vv": 8.6296, "bw_mhz": 18.006, "offset_mv": 0.25, "psr_db": -58.669}


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="c_node_ff is missing"):
        model_bench.read_figures((CASES / "node_missing.log").read_text(), ["c_node_ff", "swing_v"])


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures((CASES / "node_garbled.log").read_text(), ["c_node_ff"])


def test_non_finite_figure_fails():
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.read_figures("c_node_ff = nan\n", ["c_node_ff"])


def test_failed_measure_is_an_error():
    log = "t_080 = 2.3e-06\n meas tran t_042 when v(xdut.vint)=0.42 fall=1 failed!\nc_node_ff = 164\n"
    assert model_bench.log_errors(log) == [" meas tran t_042 when v(xdut.vint)=0.42 fall=1 failed!"]


def test_error_line_is_an_error():
    assert len(model_bench.log_errors((CASES / "node_missing.log").read_text())) == 1


def test_clean_log_has_no_errors():
    assert model_bench.log_errors((CASES / "node.log").read_text()) == []


# parameters in SI units
def test_parameters_from_the_block_figures():
    parameters = model_bench.model_parameters(block_figures(), 1.8)
    assert parameters["c_node"] == pytest.approx(164.04e-15)
    assert parameters["reset_step"] == pytest.approx(8.8968e-3)
    assert parameters["gain"] == pytest.approx(8.6296)
    assert parameters["bandwidth"] == pytest.approx(18.006e6)
    assert parameters["offset"] == pytest.approx(0.25e-3)
    assert parameters["supply_rejection"] == pytest.approx(10 ** (-58.669 / 20))
    assert parameters["r_reset"] == pytest.approx(4127.6)
    assert parameters["r_sense"] == pytest.approx(5579.8)
    assert parameters["delay"] == pytest.approx(10.994e-9)
    assert parameters["supply_current"] == pytest.approx((2.1 + 9.6 + 2.5) * 1e-6)
    assert parameters["vdd_nominal"] == 1.8


def test_leakage_keeps_its_sign():
    # -2 pA at 0.4 V and -1 pA at 0.9 V leave the node at -1.5 pA
    parameters = model_bench.model_parameters(block_figures(), 1.8)
    assert parameters["leakage"] == pytest.approx(-1.5e-12)


def test_model_card_holds_every_parameter():
    parameters = model_bench.model_parameters(block_figures(), 1.8)
    card = model_bench.model_card(parameters)
    assert "c_node=1.6404e-13" in card
    assert "offset=0.00025" in card
    assert card.count("\n.subckt tfs_channel ") == 1


# decks pointed at signoff's netlists, which hold the flat macro too
def test_deck_rewrite_takes_the_macro_from_the_netlist():
    deck = (ROOT / "benches" / "unit" / "tfs_node.sp").read_text()
    text = model_bench.rewrite_deck(deck, "/run/header.spice", "/run/cells.spice",
                                    None, "/run/fixtures.spice")
    lines = text.splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /run/fixtures.spice" in lines
    assert not any(line.startswith(".include") and "cells/" in line for line in lines)


def test_deck_rewrite_flattens_probes_below_the_macro():
    deck = "* title\n.meas tran a find v(xdut.xpixel.vint) at=1u\n.save v(xdut.xpixel.xoutput.second) v(reset)\n"
    text = model_bench.rewrite_deck(deck, "h", "n", None, "f")
    assert ".meas tran a find v(xdut.xpixel_vint) at=1u" in text.splitlines()
    assert ".save v(xdut.xpixel_xoutput_second) v(reset)" in text.splitlines()
    model = model_bench.rewrite_deck(deck, "h", None, "c", "f")
    assert "v(xdut.xpixel.vint)" in model


def test_deck_rewrite_for_the_model_has_no_netlist():
    deck = (ROOT / "benches" / "model" / "spike.sp").read_text()
    text = model_bench.rewrite_deck(deck, "/run/header.spice", None,
                                    "/run/channel_model.spice", "/run/fixtures.spice")
    assert "/run/cells.spice" not in text
    assert ".include /run/channel_model.spice" in text.splitlines()


def test_deck_rewrite_drops_each_leaf_cell():
    deck = "* title\n" + "".join(f".include ../../cells/{cell}.spice\n" for cell in model_bench.NETLIST_CELLS)
    text = model_bench.rewrite_deck(deck, "h", "n", "c", "f")
    assert text == "* title\n.include h\n.include n\n"


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "spike_error_pct" not in result.stdout
