#!/usr/bin/env python3
# Sequencer bench and reset test
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"

# Icarus runs the self-checking bench as well as the reset test. It handles the bench's timing, its four-state
# values make an unknown output fail a check, and it starts in a second where a Verilator build takes about 25 s.
BENCHES = [
    ("failures", "tfs_sequencer_tb", ["tfs_sequencer.sv", "tfs_channel_model.sv", "tb/tfs_sequencer_tb.sv"]),
    ("unknown_outputs", "tfs_sequencer_reset_tb", ["tfs_sequencer.sv", "tb/tfs_sequencer_reset_tb.sv"]),
]
TOOLS = ["iverilog", "vvp"]


def figure(log, name):
    """The count that a bench prints once as 'NAME = N'."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise SystemExit(f"no '{name} = N' line in the bench's output")
    if len(lines) > 1:
        raise SystemExit(f"{len(lines)} lines give {name}, expected one: {lines}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise SystemExit(f"garbled figure line: {lines[0]!r}")
    return int(found.group(1))


def run(command, work, log_name):
    """Run one tool in WORK, keep its output in LOG_NAME, and stop on a failure."""
    result = subprocess.run([str(part) for part in command], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / log_name).write_text(log)
    if result.returncode != 0:
        print(log, end="")
        raise SystemExit(f"{command[0]} exited with {result.returncode}, log in {work / log_name}")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise SystemExit("usage: logic_bench.py FOLDER, or set SIGNOFF_DIR")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # check the simulators
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"not on PATH: {', '.join(missing)}")

    figures = {}
    for name, top, sources in BENCHES:
        print(f"compiling {top} with Icarus", flush=True)
        image = work / f"{top}.vvp"
        run(["iverilog", "-g2012", "-o", image, "-s", top, *(LOGIC / source for source in sources)], work, f"{top}.compile.log")

        print(f"running {top}", flush=True)
        log = run(["vvp", "-n", image], work, f"{top}.log")
        figures[name] = figure(log, name)

        # echo the bench's progress, leaving its figure to the end
        for line in log.splitlines():
            if not re.match(rf"\s*{name}\b", line):
                print(f"  {line}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
