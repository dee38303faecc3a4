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
    assert "| Spike time | 10 nA, whole circuit with the sequencer | 9.54 | 10.2 | 10.9 | us | extracted |" in lines
    assert any(line.startswith("| Spike-time sigma over mean |") and "| 0.5 | 0.52 | 0.54 | % |" in line for line in lines)
    assert any(line.startswith("| Power-down current |") and "|  |  | 2.83 | nA |" in line for line in lines)
    assert any(line.startswith("| Active power |") and "|  | 27.3 |  | uW |" in line for line in lines)


def test_missing_row_fails(tmp_path):
    report = tmp_path / "signoff" / "calmspike" / "spec"
    report.mkdir(parents=True)
    (report / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="has no row"):
        datasheet.table(tmp_path, "test run")


def test_fill_replaces_between_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.fill(text, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"


def test_fill_without_markers_fails():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.fill("no markers here\n", "new")
