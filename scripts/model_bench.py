#!/usr/bin/env python3
# calmspike model characterisation bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "tfs_channel.va"
LEAF_CELLS = ("tfs_bias", "tfs_integrator", "tfs_preamp", "tfs_cmfb", "tfs_output")
NETLIST_CELLS = ("tfs_channel", "tfs_pixel") + LEAF_CELLS

# block benches and the figures that the model takes from each
BLOCK_BENCHES = {
    "bias": ("benches/unit/tfs_bias.sp", ["i_vdd_ua"]),
    "integrator": ("benches/unit/tfs_integrator.sp",
                   ["ron_reset_kohm", "ron_sense_kohm", "i_leak_04_pa", "i_leak_09_pa"]),
    "preamp": ("benches/unit/tfs_preamp.sp",
               ["gain_vv", "bw_mhz", "offset_mv", "psr_db", "supply_ua"]),
    "output": ("benches/unit/tfs_output.sp", ["lag_fast_ns", "i_active_ua"]),
    "node": ("benches/unit/tfs_node.sp", ["c_node_ff", "reset_step_mv", "swing_v"]),
}
SPIKE_DECK = "benches/model/spike.sp"

# the same start-up settings as every signoff run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Return the named figures printed as 'name = number'; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"figure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {found[name]!r}")
        figures[name] = value
    return figures


def spike_error_pct(t_model, t_transistors):
    """Magnitude of the model's spike-time difference from the transistors, in percent."""
    if not t_transistors > 0 or not t_model > 0:
        raise BenchError(f"spike times must be positive: model {t_model}, transistors {t_transistors}")
    return 100.0 * abs(t_model / t_transistors - 1.0)


def model_parameters(figures, vdd):
    """Map the block benches' figures onto the model's parameters, in SI units."""
    return {
        "c_node": figures["c_node_ff"] * 1e-15,
        "reset_step": figures["reset_step_mv"] * 1e-3,
        "swing": figures["swing_v"],
        "r_reset": figures["ron_reset_kohm"] * 1e3,
        "r_sense": figures["ron_sense_kohm"] * 1e3,
        # i(vleak_node) is positive for current that the channel pushes into the node
        "leakage": 0.5 * (figures["i_leak_04_pa"] + figures["i_leak_09_pa"]) * 1e-12,
        "gain": figures["gain_vv"],
        "bandwidth": figures["bw_mhz"] * 1e6,
        # a trip above the threshold is a positive offset in both
        "offset": figures["offset_mv"] * 1e-3,
        "supply_rejection": 10.0 ** (figures["psr_db"] / 20.0),
        "delay": figures["lag_fast_ns"] * 1e-9,
        "supply_current": (figures["i_vdd_ua"] + figures["supply_ua"] + figures["i_active_ua"]) * 1e-6,
        "vdd_nominal": vdd,
    }


def model_card(parameters):
    """The model card and the wrapper that stands for tfs_channel."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return (
        "* calmspike channel model, parameters written by scripts/model_bench.py\n"
        f".model channel_model tfs_channel {values}\n"
        ".subckt tfs_channel vdd vss ibias vreset vthreshold pd vpark en reset sense spike req_n\n"
        "nchannel vdd vss ibias vreset vthreshold pd vpark en reset sense spike req_n channel_model\n"
        ".ends\n"
    )


def rewrite_deck(text, header, netlist, channel, fixtures):
    """Point a bench deck at signoff's header and netlist in place of the project's cells.

    With a netlist, every cell comes from it, the flat macro tfs_channel too.
    Without one, tfs_channel comes from the given file (the model's card), and
    the fixtures from a copy with the kit path filled in.
    """
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    out = [lines[0], f".include {header}"]
    if netlist:
        out.append(f".include {netlist}")
    for line in lines[1:]:
        # The macro in the netlist is flat, so a probe below it joins its path with
        # underscores, as signoff names the nets (xdut.xpixel.vint is xdut.xpixel_vint).
        if netlist:
            line = re.sub(r"\bxdut\.([\w.]+)", lambda found: "xdut." + found.group(1).replace(".", "_"), line)
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            name = Path(match.group(1)).name
            stem = name.rsplit(".", 1)[0]
            if stem == "tfs_channel" and not netlist:
                line = f".include {channel}"
            elif stem in NETLIST_CELLS:
                continue
            elif name == "fixtures.spice":
                line = f".include {fixtures}"
            elif "$PDK_ROOT" in line:
                line = line.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        out.append(line)
    return "\n".join(out) + "\n"


def log_errors(log):
    """ngspice's error lines, and its failed measures, which keep their old value and void what rests on them."""
    return [line for line in log.splitlines()
            if line.lstrip().lower().startswith("error") or re.search(r"\bmeas\b.*\bfailed\b", line)]


def run_ngspice(folder, deck_text, names, osdi=None):
    """Run one deck in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode}, see {folder}/run.log")
    errors = log_errors(log)
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r}, see {folder}/run.log")
    return read_figures(log, names)


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"model bench: environment incomplete ({error})", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        # shared files
        print(f"model bench at {corner}: compiling {MODEL_SOURCE.name}", flush=True)
        osdi = work / "tfs_channel.osdi"
        try:
            compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)],
                                      capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"openvaf did not start: {error}") from None
        if compiled.returncode != 0 or not osdi.exists():
            raise BenchError("openvaf failed:\n" + compiled.stdout + compiled.stderr)
        fixtures = work / "fixtures.spice"
        fixtures.write_text((ROOT / "benches" / "fixtures.spice").read_text().replace("$PDK_ROOT", pdk))

        # characterise the blocks
        figures = {}
        for bench, (deck, names) in BLOCK_BENCHES.items():
            print(f"running the {bench} block bench", flush=True)
            text = rewrite_deck((ROOT / deck).read_text(), header, netlist, None, fixtures)
            figures.update(run_ngspice(work / bench, text, names))
        parameters = model_parameters(figures, vdd)
        card = work / "channel_model.spice"
        card.write_text(model_card(parameters))

        # spike time at 10 nA, transistors and model
        spike_text = (ROOT / SPIKE_DECK).read_text()
        print("running the channel's transistors at 10 nA", flush=True)
        transistors = run_ngspice(work / "transistors",
                                  rewrite_deck(spike_text, header, netlist, None, fixtures),
                                  ["t_spike_us"])
        print("running the model at 10 nA", flush=True)
        model = run_ngspice(work / "model", rewrite_deck(spike_text, header, None, card, fixtures),
                            ["t_spike_us"], osdi=osdi)
        error = spike_error_pct(model["t_spike_us"], transistors["t_spike_us"])
    except BenchError as error_message:
        print(f"model bench: {error_message}", file=sys.stderr)
        return 1

    # figures
    for name in BLOCK_BENCHES["node"][1] + BLOCK_BENCHES["preamp"][1][:4] + ["lag_fast_ns"]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"ron_reset_kohm = {figures['ron_reset_kohm']:.6g}")
    print(f"ron_sense_kohm = {figures['ron_sense_kohm']:.6g}")
    print(f"leakage_pa = {parameters['leakage'] * 1e12:.4f}")
    print(f"supply_current_ua = {parameters['supply_current'] * 1e6:.6g}")
    print(f"t_transistors_us = {transistors['t_spike_us']:.6g}")
    print(f"t_model_us = {model['t_spike_us']:.6g}")
    print(f"spike_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
