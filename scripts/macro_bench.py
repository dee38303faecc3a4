#!/usr/bin/env python3
# calmspike macro wiring bench

import math
import os
import re
import sys
from pathlib import Path

# nets of the flat macro, in signoff's x1_n naming
NODE = "xpixel_vint"
OUTPUTS = ("xpixel_outp", "xpixel_outn")

# the node's own nets in the drawn blocks
BLOCK_NODES = (("tfs_integrator", "vint"), ("tfs_preamp", "inn"))

# Lines that can move while the node integrates: the macro's logic ports and
# every net of the output stage, of the integrator's logic and of the bias's
# enable and kick. The integrator's own switch drives move only at reset and
# commutation, and are left out.
LOGIC_PORTS = ("en", "reset", "sense", "spike", "req_n")
LOGIC_PREFIXES = ("xpixel_xoutput_", "xpixel_xintegrator_", "xbias_en_b", "xbias_bias_", "xbias_cascode_")
SWITCH_DRIVES = ("xpixel_xintegrator_reset_b", "xpixel_xintegrator_reset_on", "xpixel_xintegrator_sense_b",
                 "xpixel_xintegrator_sense_on", "xpixel_xintegrator_park_on")
QUIET_BIAS = ("xbias_bias_middle", "xbias_cascode_middle")

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


class BenchError(Exception):
    pass


def farads(text):
    """A capacitor value as Magic and ngspice write it: plain, with an exponent or a scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpanu]?)F?", text, re.I)
    if not match:
        raise BenchError(f"capacitor value {text!r} is not a number")
    value = float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"capacitor value {text!r} is not a positive number")
    return value


def read_capacitors(text):
    """Capacitors of every subcircuit: {cell: [(net, net, farads)]}, continuation lines joined."""
    cells, cell = {}, None
    for line in text.replace("\n+", " ").splitlines():
        line = line.strip()
        if match := SUBCKT.match(line):
            cell = match.group(1)
            cells[cell] = []
        elif ENDS.match(line):
            cell = None
        elif cell and line[:1] in "cC" and not line.lower().startswith("c_"):
            fields = line.split()
            if len(fields) < 4:
                raise BenchError(f"capacitor line cut short: {line!r}")
            value = next((field for field in fields[3:] if "=" not in field), None)
            if value is None:
                raise BenchError(f"capacitor line without a value: {line!r}")
            cells[cell].append((fields[1], fields[2], farads(value)))
    return cells


def total(capacitors, net):
    """Every capacitance from net to any other net."""
    return sum(value for a, b, value in capacitors if (a == net) != (b == net))


def between(capacitors, net, other):
    return sum(value for a, b, value in capacitors if {a, b} == {net, other})


def is_logic(net):
    if net in SWITCH_DRIVES or net.startswith(QUIET_BIAS):
        return False
    return net in LOGIC_PORTS or net.startswith(LOGIC_PREFIXES)


def cell(cells, name):
    if name not in cells:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    if not cells[name]:
        raise BenchError(f"subcircuit {name} has no capacitors; was it extracted?")
    return cells[name]


def figures(cells):
    """Wiring on the node beyond the blocks' own, the largest coupling to it from a logic line, and the
    difference between the wiring on the two preamplifier outputs, all in fF."""
    macro = cell(cells, "tfs_channel")
    nets = {a for a, b, _ in macro} | {b for a, b, _ in macro}
    for net in (NODE, *OUTPUTS):
        if net not in nets:
            raise BenchError(f"net {net} is not in the macro's netlist")
    own = sum(total(cell(cells, name), net) for name, net in BLOCK_NODES)
    node = total(macro, NODE)
    missing = [port for port in LOGIC_PORTS if port not in nets]
    if missing:
        raise BenchError(f"logic ports {missing} are not in the macro's netlist, so its logic coupling can't be judged")
    couplings = {net: between(macro, NODE, net) for net in nets if is_logic(net)}
    worst = max(couplings, key=couplings.get)
    return {
        "node_total_ff": node * 1e15,
        "node_wiring_ff": (node - own) * 1e15,
        "node_logic_coupling_ff": couplings.get(worst, 0.0) * 1e15,
        "outp_wiring_ff": total(macro, OUTPUTS[0]) * 1e15,
        "outn_wiring_ff": total(macro, OUTPUTS[1]) * 1e15,
        "output_asymmetry_ff": abs(total(macro, OUTPUTS[0]) - total(macro, OUTPUTS[1])) * 1e15,
    }, worst


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("no netlist: give a path or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        print(f"reading {path}")
        found, worst = figures(read_capacitors(Path(path).read_text()))
    except (OSError, BenchError) as error:
        print(f"macro bench: {error}", file=sys.stderr)
        return 1
    print(f"largest logic coupling to the node from {worst}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
