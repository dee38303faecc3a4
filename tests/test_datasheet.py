# datasheet tables from signoff reports

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def test_values_by_row_and_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["function"] == {"typical": 10.25, "slow_cold": 10.91, "fast_hot": 9.54}
    assert values["spike_sigma"]["fast_hot"] == 0.0054
    assert values["error_100p_hot"]["slow_cold"] == 2.7


@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_spread_picks_least_and_greatest_in_either_order(order):
    by_corner = {"typical": 5.0, order[0]: 7.0, order[1]: 3.0}
    assert datasheet.spread(by_corner) == (3.0, 5.0, 7.0)


def test_spread_without_typical():
    assert datasheet.spread({"fast_hot": 2.83}) == (2.83, None, 2.83)


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="reads"):
        datasheet.read_values(CASES / "garbled.csv")


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_unknown_corner_fails():
    values = datasheet.read_values(CASES / "unknown_corner.csv")
    with pytest.raises(datasheet.DatasheetError, match="unknown corners"):
        datasheet.spread(values["function"])


def test_table_row_of_one_report(tmp_path, monkeypatch):
    report = tmp_path / "signoff" / "calmspike" / "spec"
    report.mkdir(parents=True)
    (report / "values.csv").write_text((CASES / "values.csv").read_text())
    monkeypatch.setattr(datasheet, "ROWS", [row for row in datasheet.ROWS if row[3] in
                                            ("function", "spike_sigma", "standby_current", "active_power")])
    lines = datasheet.table(tmp_path, "test run").splitlines()
    assert "| Spike time | 10 nA, whole circuit with the sequencer | 9.54 | 10.25 | 10.91 | us | extracted |" in lines
    assert any(line.startswith("| Spike-time sigma over mean |") and "| 0.5 | 0.52 | 0.54 | % |" in line for line in lines)
    assert any(line.startswith("| Power-down current |") and "|  |  | 2.83 | nA |" in line for line in lines)
    assert any(line.startswith("| Active power |") and "|  | 27.3 |  | uW |" in line for line in lines)


def test_numbers_keep_three_or_four_digits():
    assert [datasheet.number(value) for value in (0.05173, 2.7488, 58.255, 164.04, 1490.9, None)] == \
        ["0.0517", "2.75", "58.26", "164", "1491", ""]


def test_missing_row_fails(tmp_path):
    report = tmp_path / "signoff" / "calmspike" / "spec"
    report.mkdir(parents=True)
    (report / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="has no row"):
        datasheet.table(tmp_path, "test run")


def test_fill_replaces_between_markers():
    begin, end = datasheet.markers("noise")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert datasheet.fill(text, "noise", "new") == f"head\n{begin}\nnew\n{end}\ntail\n"


def test_fill_without_markers_fails():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.fill("no markers here\n", "noise", "new")


def test_jitter_known_answer():
    # 300 uV on 200 fF at 1 nA: 300e-6 * 200e-15 / 1e-9 = 60 ns, and a tenth of it at 10 nA
    assert datasheet.jitter_ns(300.0, 200.0, 1e-9) == pytest.approx(60.0)
    assert datasheet.jitter_ns(300.0, 200.0, 10e-9) == pytest.approx(6.0)


def test_reset_noise_known_answer():
    # kT/C at 300 K on 200 fF is 144 uV rms
    assert datasheet.reset_noise_uv(200.0, 300.0) == pytest.approx(143.9, abs=0.1)


def test_noise_needs_typical(tmp_path):
    for config, text in (("calmspike", "row,where,value,unit,netlist\ninput_noise,fast_hot,336,uV rms,x\n"),
                         ("blocks", "row,where,value,unit,netlist\nnode_capacitance,typical,164,fF,x\n")):
        report = tmp_path / "signoff" / config / "spec"
        report.mkdir(parents=True)
        (report / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="input_noise has no typical"):
        datasheet.noise(tmp_path, "test run")


def test_sequencer_rows(tmp_path):
    report = tmp_path / "signoff" / "calmspike" / "spec"
    report.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist", "logic_bench,typical,0,,x", "logic_reset,typical,0,,x",
            "flow_violations,typical,0,,x", "flow_setup_slack,typical,4.39,ns,x", "flow_hold_slack,typical,0.16,ns,x"]
    (report / "values.csv").write_text("\n".join(rows) + "\n")
    lines = datasheet.sequencer(tmp_path, "test run").splitlines()
    assert "| Setup slack, worse of slow and fast Liberty, 5% derate | 4.39 | ns |" in lines
    (report / "values.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="flow_hold_slack"):
        datasheet.sequencer(tmp_path, "test run")
