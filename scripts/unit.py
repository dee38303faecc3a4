#!/usr/bin/env python3
"""Block bench runner"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {
    "typical": ("tt", 1.8, 27, "typical", "typical"),
    "slow_cold": ("ss", 1.62, -20, "high", "high"),
    "fast_hot": ("ff", 1.98, 85, "low", "low"),
}


def section(name):
    text = KIT.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include "):
            yield f".include {KIT.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, seed):
    process, vdd, temp, res, cap = CORNERS[corner]
    lines = list(section(process + ("_mm" if seed else "")))
    if res != "typical":
        lines = [line.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}") for line in lines]
    lines += [f".option seed={seed}"] if seed else []
    return lines + [f".temp {temp}", f".param vdd={vdd} vreset=0.9 vthreshold=0.4"]


def main():
    if len(sys.argv) < 3 or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: unit.py DECK {{{'|'.join(CORNERS)}}} [SEED]")
    deck = Path(sys.argv[1]).resolve()
    corner = sys.argv[2]
    seed = int(sys.argv[3]) if len(sys.argv) > 3 else 0
    folder = ROOT / "build" / "unit" / deck.stem / (corner + (f"_seed{seed}" if seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    text = os.path.expandvars(deck.read_text().replace("$ROOT", str(ROOT)))
    title, rest = text.split("\n", 1)
    rest = re.sub(r"(?m)^(\.include\s+['\"]?)(?!/)", lambda m: m[1] + str(deck.parent) + "/", rest)
    body = [title, *header(corner, seed), rest]
    (folder / "deck.sp").write_text("\n".join(body))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {deck.name} at {corner} in {folder}", flush=True)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    errors = [line for line in (run.stdout + run.stderr).split("\n") if re.search(r"(?i)error|failed", line)]
    if run.returncode or errors:
        sys.stderr.write("\n".join(errors) + "\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
