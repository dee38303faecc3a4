#!/usr/bin/env python3
# Datasheet tables from the signoff reports of a make check
#
#   datasheet.py BUILD RUN    fill doc/datasheet.md from BUILD/signoff/*/spec/values.csv,
#                             naming RUN (for example "make check of commit 1234abc")

import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS = ["typical", "slow_cold", "fast_hot"]
PHOTODIODE_FF = 40.0
BOLTZMANN = 1.380649e-23
JITTER_CURRENTS = [1e-9, 10e-9, 100e-9]

# parameter, condition, configuration, row, unit, view
EXTRACTED = "extracted"
ROWS = [
    ("Spike time", "10 nA, whole circuit with the sequencer", "calmspike", "function", "us", EXTRACTED),
    ("Spike-time error", "100 nA against 1 nA", "calmspike", "error_100n", "%", EXTRACTED),
    ("Spike-time error (stretch)", "300 nA against 1 nA", "calmspike", "error_300n", "%", EXTRACTED),
    ("Spike-time error (stretch)", "100 pA against 1 nA, 85 C", "calmspike", "error_100p_hot", "%", EXTRACTED),
    ("Spike-time sigma over mean", "1 nA, 30 mismatch samples", "calmspike", "spike_sigma", "%", EXTRACTED),
    ("Ripple shift", "10 nA, 20 mVpp 5 MHz on vdd, worst phase", "calmspike", "ripple_shift", "%", EXTRACTED),
    ("CMFB phase margin", "balanced and fully steered", "calmspike", "cmfb_phase_margin", "deg", EXTRACTED),
    ("Enable to valid output", "20 mV overdrive, node set through vreset", "calmspike", "wakeup_time", "us", EXTRACTED),
    ("Active power", "10 nA, with the 1 uA reference", "calmspike", "active_power", "uW", EXTRACTED),
    ("Power-down current", "85 C, 1.98 V", "calmspike", "standby_current", "nA", EXTRACTED),
    ("Power-down current", "85 C, 1.62 V", "calmspike", "standby_low_supply", "nA", EXTRACTED),
    ("Supply current while a request waits", "above integrating", "calmspike", "wait_current", "uA", EXTRACTED),
    ("Input-referred noise (estimate)", ".noise at balance, integrated", "calmspike", "input_noise", "uV rms", EXTRACTED),
    ("Node after a 1 uA spike, lowest", "photodiode parked by the channel", "calmspike", "bright_node_floor", "V", EXTRACTED),
    ("Supply current of a pixel with en low", "shared bias running", "tfs_pixel", "pixel_off_current", "nA", EXTRACTED),
    ("Wiring on the node", "beyond the blocks' own", "calmspike", "node_wiring", "fF", EXTRACTED),
    ("Largest logic coupling to the node", "switch drives aside", "calmspike", "node_logic_coupling", "fF", EXTRACTED),
    ("Wiring difference, outp and outn", "preamplifier outputs", "calmspike", "output_asymmetry", "fF", EXTRACTED),
    ("Model against transistors", "spike time at 10 nA", "calmspike", "model_agreement", "%", "model and extracted"),
    ("Node capacitance", "without the photodiode, 0.88 to 0.42 V", "blocks", "node_capacitance", "fF", EXTRACTED),
    ("Preamplifier gain", "differential, low frequency", "blocks", "preamp_gain", "V/V", EXTRACTED),
    ("Preamplifier bandwidth", "-3 dB", "blocks", "preamp_bandwidth", "MHz", EXTRACTED),
    ("Reset switch resistance", "passing 0.9 V", "blocks", "reset_switch_resistance", "kOhm", EXTRACTED),
    ("Node leakage", "0.4 to 0.9 V, largest", "blocks", "node_leakage", "pA", EXTRACTED),
    ("Bias settling", "within 2%, 1 pF on each line", "blocks", "bias_settling", "us", EXTRACTED),
]
SCALE = {"spike_sigma": 100.0}


class DatasheetError(Exception):
    pass


def read_values(path):
    """Values of a signoff report by row and corner."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            corner = re.split(r"[ ,]", line["where"].strip(), maxsplit=1)[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {corner} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} at {corner} is {value}")
            values.setdefault(line["row"], {})[corner] = value
    return values


def spread(by_corner):
    """Least, typical and greatest value over the corners that a row has."""
    if not by_corner:
        raise DatasheetError("a row has no values")
    unknown = set(by_corner) - set(CORNERS)
    if unknown:
        raise DatasheetError(f"unknown corners {sorted(unknown)}")
    return min(by_corner.values()), by_corner.get("typical"), max(by_corner.values())


def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}" if abs(value) >= 10 else f"{value:.3g}"


def table(build, run):
    reports = {}
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit | View |", "|---|---|---|---|---|---|---|"]
    for parameter, condition, config, row, unit, view in ROWS:
        if config not in reports:
            reports[config] = read_values(build / "signoff" / config / "spec" / "values.csv")
        if row not in reports[config]:
            raise DatasheetError(f"{config} has no row {row}")
        scale = SCALE.get(row, 1.0)
        least, typical, greatest = (None if value is None else value * scale for value in spread(reports[config][row]))
        # a row judged at one extreme corner is a worst case, so it goes under Max
        if len(reports[config][row]) == 1:
            least = None
            if typical is not None:
                greatest = None
        lines.append(f"| {parameter} | {condition} | {number(least)} | {number(typical)} | {number(greatest)} "
                     f"| {unit} | {view} |")
    lines.append("")
    lines.append(f"Every figure is from the {run}, at the corners typical, slow_cold and fast_hot. A row with a "
                 "single value was run at one corner only, typical under Typ and fast_hot under Max.")
    return "\n".join(lines)


def markers(name):
    return f"<!-- {name}: generated by scripts/datasheet.py, do not edit -->", f"<!-- end of {name} -->"


def fill(text, name, body):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet lacks its {name} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def jitter_ns(noise_uv, capacitance_ff, current):
    """Spike-time jitter of a trip level that moves by the given rms noise on a ramp of I/C."""
    return noise_uv * 1e-6 * capacitance_ff * 1e-15 / current * 1e9


def reset_noise_uv(capacitance_ff, kelvin):
    """kT/C noise that the reset switch leaves on the node."""
    return math.sqrt(BOLTZMANN * kelvin / (capacitance_ff * 1e-15)) * 1e6


def noise(build, run):
    calmspike = read_values(build / "signoff" / "calmspike" / "spec" / "values.csv")
    blocks = read_values(build / "signoff" / "blocks" / "spec" / "values.csv")
    for report, row in ((calmspike, "input_noise"), (blocks, "node_capacitance")):
        if "typical" not in report.get(row, {}):
            raise DatasheetError(f"{row} has no typical value")
    least, typical, greatest = spread(calmspike["input_noise"])
    capacitance = blocks["node_capacitance"]["typical"] + PHOTODIODE_FF
    reset = reset_noise_uv(capacitance, 300.15)
    lines = [f"At typical the .noise figure is {typical:.0f} uV rms ({least:.0f} to {greatest:.0f} over the corners), "
             f"and with the node at {capacitance:.0f} fF ({blocks['node_capacitance']['typical']:.0f} fF of channel "
             f"and {PHOTODIODE_FF:.0f} fF of photodiode) the reset switch leaves {reset:.0f} uV rms of kT/C noise at 27 C.",
             "", "| Photocurrent | Spike time | Jitter, comparator | Jitter, with kT/C | Of the spike time |",
             "|---|---|---|---|---|"]
    total = math.hypot(typical, reset)
    for current in JITTER_CURRENTS:
        spike_us = capacitance * 1e-15 * 0.5 / current * 1e6
        comparator = jitter_ns(typical, capacitance, current)
        combined = jitter_ns(total, capacitance, current)
        lines.append(f"| {current * 1e9:g} nA | {spike_us:.3g} us | {comparator:.3g} ns | {combined:.3g} ns "
                     f"| {combined * 1e-3 / spike_us * 100:.3f}% |")
    lines += ["", f"The noise figures are from the {run}, at typical."]
    return "\n".join(lines)


SEQUENCER_ROWS = [
    ("Self-checking testbench, failed checks", "logic_bench", ""),
    ("Outputs unknown after reset in Icarus", "logic_reset", ""),
    ("Routing, DRC and antenna violations", "flow_violations", ""),
    ("Setup slack, worse of slow and fast Liberty, 5% derate", "flow_setup_slack", "ns"),
    ("Hold slack, worse of slow and fast Liberty, 5% derate", "flow_hold_slack", "ns"),
]


def sequencer(build, run):
    calmspike = read_values(build / "signoff" / "calmspike" / "spec" / "values.csv")
    lines = ["| Figure | Value | Unit |", "|---|---|---|"]
    for figure, row, unit in SEQUENCER_ROWS:
        values = calmspike.get(row, {})
        if list(values) != ["typical"]:
            raise DatasheetError(f"{row} must have one value, at typical")
        lines.append(f"| {figure} | {number(values['typical'])} | {unit} |")
    lines += ["", f"From the {run}."]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py BUILD RUN", file=sys.stderr)
        return 2
    try:
        text = fill(DATASHEET.read_text(), "characteristics", table(Path(argv[1]), argv[2]))
        text = fill(text, "noise", noise(Path(argv[1]), argv[2]))
        text = fill(text, "sequencer", sequencer(Path(argv[1]), argv[2]))
        DATASHEET.write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"filled {DATASHEET.relative_to(ROOT)} from {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
