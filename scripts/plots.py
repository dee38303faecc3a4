# Generates the datasheet plots in doc/plots from bench runs and the model tables
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CONFIG = "signoff/calmspike.toml"
RUNS = [("ripple", "typical"), ("ripple", "fast_hot"), ("cmfb", "typical"), ("cmfb", "slow_cold"),
        ("wakeup", "typical"), ("wakeup", "fast_hot")]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
CELL = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$", re.M)
SWEEP_COLUMNS = ["iph_a", "t_model_us", "error_model_pct", "t_transistor_us", "error_transistor_pct"]
FPN_COLUMNS = ["pixel", "offset_mv", "c_node_ff", "reset_step_mv", "t_us"]
SAMPLE_COLUMNS = ["corner", "sample", "t_spike_us"]
COLORS = {"typical": "tab:blue", "fast_hot": "tab:red", "slow_cold": "tab:green"}
LIMIT_COLOR = "0.35"


def fail(message):
    sys.exit(f"plots.py: {message}")


# run folders and what they hold

def run_folder(runs, bench, corner):
    return Path(runs, f"{bench}_{corner}", "spec", bench, corner)


def simulate(runs, bench, corner):
    out = Path(runs, f"{bench}_{corner}")
    shutil.rmtree(out, ignore_errors=True)
    print(f"running {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"],
                          capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
    if done.returncode:
        fail(f"signoff sim {bench} --corner {corner} exited {done.returncode}: {said[-1]}")
    print(f"  {said[0]}", flush=True)


def figures(folder):
    log = Path(folder, "run.log")
    if not log.is_file():
        fail(f"{log} is missing")
    found = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def printed(found, name, folder):
    if name not in found or not math.isfinite(found[name]):
        fail(f"{folder}/run.log prints no {name}")
    return found[name]


def view(folder):
    """Which cells of a run were extracted and which stayed schematic, from its cells.spice."""
    cells = Path(folder, "cells.spice")
    if not cells.is_file():
        fail(f"{cells} is missing")
    found = CELL.findall(cells.read_text(errors="replace"))
    if not found:
        fail(f"{cells} names no cells")
    extracted = [name for name, how in found if how]
    schematic = [name for name, how in found if not how]
    parts = []
    if extracted:
        parts.append(f"extracted {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic {', '.join(schematic)}")
    return "; ".join(parts)


def views(runs, bench, corners):
    """The views of a bench's runs, once where the corners agree."""
    found = {corner: view(run_folder(runs, bench, corner)) for corner in corners}
    if len(set(found.values())) == 1:
        return f"{' and '.join(corners)}: {found[corners[0]]}"
    return " | ".join(f"{corner}: {text}" for corner, text in found.items())


def read_table(path, columns):
    """A wrdata table with a header line: one array per named column."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        fail(f"{path} has columns {lines[0] if lines else 'none'}, expected {columns}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            fail(f"{path} line {number} reads '{' '.join(words)}'")
        rows.append(values)
    if not rows:
        fail(f"{path} has no data")
    return {name: np.array(column) for name, column in zip(columns, zip(*rows))}


def csv_rows(path, remedy):
    """The rows of a CSV file and its # comment lines, or a failure that says how to make it."""
    if not path.is_file():
        fail(f"{path} is missing; {remedy}")
    lines = path.read_text(errors="replace").splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    return rows, comments


def read_csv(path, columns, optional=()):
    """A CSV with # comments, its columns as floats, with an optional leading corner column.
    An optional column may hold an empty cell (no point) or 'failed' (its run failed).
    Returns the columns, the failed rows as (corner, first value) and the first comment line."""
    path = Path(path)
    reader, comments = csv_rows(path, "it must exist before the plots are drawn")
    header = [name.strip() for name in reader[0]] if reader else []
    if header not in (columns, ["corner", *columns]):
        fail(f"{path} has columns {header or 'none'}, expected {columns}, with or without a leading corner")
    if len(reader) < 2:
        fail(f"{path} has no data")

    # read the rows
    data = {name: [] for name in header}
    failed = []
    for number, row in enumerate(reader[1:], 2):
        cells = dict(zip(header, (field.strip() for field in row)))
        if len(row) != len(header):
            fail(f"{path} data line {number} has {len(row)} fields, expected {len(header)}")
        if "corner" in cells and not cells["corner"]:
            fail(f"{path} data line {number} has no corner")
        for name in columns:
            if name in optional and cells[name] in ("", "failed"):
                data[name].append(math.nan)
                continue
            try:
                value = float(cells[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{path} data line {number} has {name} '{cells[name]}'")
            data[name].append(value)
        data.setdefault("corner", []).append(cells.get("corner", ""))
        if "failed" in (cells[name] for name in optional):
            failed.append((cells.get("corner", ""), data[columns[0]][-1]))
    return ({name: np.array(values) for name, values in data.items()}, failed,
            comments[0] if comments else path.name)


def read_samples(path, corner):
    """Spike times of one corner from the sigma sample table."""
    path = Path(path)
    reader, comments = csv_rows(path, "write it with python3 scripts/record.py samples")
    if not reader or reader[0] != SAMPLE_COLUMNS:
        fail(f"{path} has columns {reader[0] if reader else 'none'}, expected {SAMPLE_COLUMNS}")
    times = []
    for number, row in enumerate(reader[1:], 2):
        if len(row) != 3:
            fail(f"{path} data line {number} has {len(row)} fields")
        if row[0] != corner:
            continue
        try:
            value = float(row[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            fail(f"{path} data line {number} has t_spike_us '{row[2]}'")
        times.append(value)
    if not times:
        fail(f"{path} has no {corner} samples")
    return np.array(times), (comments[0] if comments else path.name)


def spread_percent(times):
    """Each time's deviation from the mean, in percent of the mean."""
    times = np.asarray(times, dtype=float)
    return 100 * (times / times.mean() - 1)


# figure frame

def frame(rows=1, columns=1, **options):
    chart, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, **options)
    return chart, axes


def save(chart, out, name, caption):
    chart.text(0.01, 0.01, caption, fontsize=6.5, color="0.3", va="bottom", wrap=True)
    chart.tight_layout(rect=(0, 0.07, 1, 1))
    path = Path(out, name)
    chart.savefig(path, dpi=100)
    plt.close(chart)
    print(f"wrote {path} ({path.stat().st_size / 1000:.0f} kB)", flush=True)


# ripple

def plot_ripple(runs, out):
    chart, axes = frame()
    for corner in ("typical", "fast_hot"):
        folder = run_folder(runs, "ripple", corner)
        table = read_table(folder / "ripple_shift.txt", ["phase_time", "shift_percent"])
        worst = printed(figures(folder), "shift_pct", folder)
        order = np.argsort(table["phase_time"])
        phase = table["phase_time"][order] * 1e9
        shift = table["shift_percent"][order]
        axes.plot(np.append(phase, phase[0] + 200), np.append(shift, shift[0]), "-", color=COLORS[corner], linewidth=1)
        axes.plot(phase, shift, "o", markersize=3.5, color=COLORS[corner], label=f"{corner}, worst |shift| {worst:.3f}%")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlim(0, 200)
    axes.set_xlabel("ripple phase (ns)")
    axes.set_ylabel("spike-time shift (%)")
    axes.set_title("Spike-time shift at 10 nA under 20 mVpp, 5 MHz supply ripple (limit 1%)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(chart, out, "ripple_shift.png", "Run: ripple bench, 16 phases at each corner. "
         + views(runs, "ripple", ["typical", "fast_hot"]))


# common-mode feedback loop

def plot_cmfb(runs, out):
    chart, (magnitude, phase) = frame(2, 1, sharex=True)
    for corner in ("typical", "slow_cold"):
        folder = run_folder(runs, "cmfb", corner)
        table = read_table(folder / "cmfb_loop.txt", ["frequency", "loop_balance_db", "loop_balance_phase",
                                                      "loop_steered_db", "loop_steered_phase"])
        found = figures(folder)
        for case, style in (("balance", "-"), ("steered", "--")):
            margin = printed(found, f"pm_{case}_deg", folder)
            unity = printed(found, f"unity_{case}_mhz", folder) * 1e6
            label = f"{corner}, {case}, PM {margin:.1f}°"
            magnitude.semilogx(table["frequency"], table[f"loop_{case}_db"], style, color=COLORS[corner], linewidth=1.2,
                               label=label)
            phase.semilogx(table["frequency"], table[f"loop_{case}_phase"], style, color=COLORS[corner], linewidth=1.2)
            phase.vlines(unity, -180, margin - 180, color=COLORS[corner], linewidth=2.5, alpha=0.6)
            phase.plot(unity, margin - 180, "o", color=COLORS[corner], markersize=4)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    phase.axhline(-180, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 60)
    magnitude.set_yticks([-40, -20, 0, 20, 40])
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 30)
    phase.set_yticks([-270, -180, -90, 0])
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1e3, 1e10)
    magnitude.set_title("CMFB loop gain, balance and fully steered (bars: phase margin at unity gain)", fontsize=9)
    magnitude.legend(fontsize=6.5, ncol=2, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both", linewidth=0.5)
    save(chart, out, "cmfb_loop.png", "Run: cmfb bench, double injection at the CMFB drive. "
         + views(runs, "cmfb", ["typical", "slow_cold"]))


# wake-up

def plot_wakeup(runs, out):
    lanes = [("v(xabove.en)", "en", "0.4"), ("v(spike_above)", "spike above", "tab:blue"),
             ("v(spike_below)", "spike below", "tab:orange")]
    chart, panels = frame(1, 2, sharey=True)
    for axes, corner in zip(panels, ("typical", "fast_hot")):
        folder = run_folder(runs, "wakeup", corner)
        table = read_table(folder / "wakeup_waves.txt", ["time", *(name for name, _, _ in lanes)])
        found = figures(folder)
        enable = printed(found, "enable", folder)
        valid = printed(found, "t_valid_us", folder)
        time = (table["time"] - enable) * 1e6
        for lane, (name, _, color) in enumerate(lanes):
            axes.plot(time, table[name] + 2.5 * (len(lanes) - 1 - lane), color=color, linewidth=1.2)
        axes.axvline(valid, color="tab:green", linestyle="--", linewidth=1, label=f"valid at {valid:.3f} us")
        axes.axvline(1.0, color=LIMIT_COLOR, linestyle=":", linewidth=1.2, label="limit 1 us")
        axes.set_xlim(-0.05, 1.1)
        axes.set_xlabel("time from enable (us)")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3, axis="x")
        axes.legend(fontsize=6.5, loc="center right", framealpha=0.95)
    panels[0].set_yticks([2.5 * (len(lanes) - 1 - lane) for lane in range(len(lanes))], [label for _, label, _ in lanes])
    panels[0].set_ylim(-0.4, 2.5 * (len(lanes) - 1) + 2.6)
    chart.suptitle("Enable to valid output at 20 mV overdrive (each lane 0 V to the supply)", fontsize=9)
    save(chart, out, "wakeup.png", "Run: wakeup bench, node 20 mV above or below the threshold. "
         + views(runs, "wakeup", ["typical", "fast_hot"]))


# model sweep

def plot_sweep(path, out):
    data, failed, origin = read_csv(path, SWEEP_COLUMNS, optional=("t_transistor_us", "error_transistor_pct"))
    if np.any(data["iph_a"] <= 0):
        fail(f"{path} has a photocurrent that is not positive")
    chart, (time, error) = frame(2, 1, sharex=True)
    for corner in dict.fromkeys(data["corner"]):
        rows = data["corner"] == corner
        current = data["iph_a"][rows]
        order = np.argsort(current)
        points = np.isfinite(data["t_transistor_us"][rows]) & np.isfinite(data["error_transistor_pct"][rows])
        color = COLORS.get(corner, "tab:blue")
        time.loglog(current[order], data["t_model_us"][rows][order], color=color, linewidth=1.2, label=corner or None)
        time.loglog(current[points], data["t_transistor_us"][rows][points], "o", color=color, markersize=4,
                    markerfacecolor="none")
        error.semilogx(current[order], data["error_model_pct"][rows][order], color=color, linewidth=1.2)
        error.semilogx(current[points], data["error_transistor_pct"][rows][points], "o", color=color, markersize=4,
                       markerfacecolor="none")
    error.hlines([-5, 5], 1e-11, 1e-7, color=LIMIT_COLOR, linestyle="--", linewidth=1, label="limit ±5% to 100 nA")
    error.axhline(0, color="0.6", linewidth=0.8)
    time.set_ylabel("spike time (us)")
    time.plot([], [], color="0.2", label="model")
    time.plot([], [], "o", color="0.2", markersize=4, markerfacecolor="none", label="transistors")
    time.legend(fontsize=6.5)
    error.set_ylabel("spike-time error (%)")
    error.set_xlabel("photocurrent (A)")
    error.set_xlim(1e-11, 1e-6)
    error.legend(fontsize=6.5, loc="upper left")
    time.set_title("Spike time, and its error against 1 nA, over photocurrent", fontsize=9)
    for axes in (time, error):
        axes.grid(alpha=0.3, which="both", linewidth=0.5)
    note = "Transistor points where they were run."
    if failed:
        note += " Transistor runs failed at " + ", ".join(f"{value:g} A{f' ({corner})' if corner else ''}"
                                                          for corner, value in failed) + "."
    save(chart, out, "spike_time.png", f"Run: {Path(path).name} ({origin}). {note}")


# fixed-pattern spread

def plot_spread(fpn_path, samples_path, out):
    model, _, model_origin = read_csv(fpn_path, FPN_COLUMNS)
    if set(model["corner"]) != {""}:
        model = {name: values[model["corner"] == "typical"] for name, values in model.items()}
        if not len(model["t_us"]):
            fail(f"{fpn_path} has no typical rows")
    if np.any(model["t_us"] <= 0):
        fail(f"{fpn_path} has a spike time that is not positive")
    samples, samples_origin = read_samples(samples_path, "typical")
    model_spread = spread_percent(model["t_us"])
    samples_spread = spread_percent(samples)
    edges = np.histogram_bin_edges(np.concatenate([model_spread, samples_spread]), bins=30)
    chart, axes = frame()
    axes.hist(model_spread, bins=edges, weights=np.full(len(model_spread), 100 / len(model_spread)),
              histtype="stepfilled", color="tab:blue", alpha=0.35, label=f"model, {len(model_spread)} pixels")
    axes.hist(samples_spread, bins=edges, weights=np.full(len(samples_spread), 100 / len(samples_spread)),
              histtype="step", color="tab:red", linewidth=1.5,
              label=f"transistors at typical, {len(samples_spread)} mismatch samples")
    axes.set_xlabel("spike time over mean, deviation (%)")
    axes.set_ylabel("share of pixels or samples (%)")
    axes.set_title("Fixed-pattern spread of spike time", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(chart, out, "spike_spread.png",
         f"Model: {Path(fpn_path).name} ({model_origin}). "
         f"Transistors at typical: {Path(samples_path).name} ({samples_origin}).")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots in doc/plots")
    parser.add_argument("--sweep", default="doc/model_sweep.csv")
    parser.add_argument("--fpn", default="doc/model_fpn.csv")
    parser.add_argument("--samples", default="doc/sigma_samples.csv")
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in --runs")
    options = parser.parse_args()

    # check the tables before the long runs
    for path in (options.sweep, options.fpn, options.samples):
        if not Path(path).is_file():
            fail(f"{path} is missing; it must exist before the plots are drawn")

    # run the benches one at a time
    if not options.no_run:
        for bench, corner in RUNS:
            simulate(options.runs, bench, corner)

    # draw
    Path(options.out).mkdir(parents=True, exist_ok=True)
    plot_ripple(options.runs, options.out)
    plot_cmfb(options.runs, options.out)
    plot_wakeup(options.runs, options.out)
    plot_sweep(options.sweep, options.out)
    plot_spread(options.fpn, options.samples, options.out)
    print(f"wrote 5 plots in {options.out}")


if __name__ == "__main__":
    main()
