"""Behavioural view of the macro in Icarus"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["logic/tfs_channel_model.sv", "logic/tfs_channel.sv", "logic/tb/tfs_channel_view_tb.sv"]


def failures(folder, *defines):
    print(f"running the view bench with {defines or 'no defines'}")
    build = subprocess.run(["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(folder / "view"),
                            *(str(ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "view")], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout + run.stderr
    return int(found[0])


# one frame at 10 nA, with and without the supply pins
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_frame(tmp_path, defines):
    assert failures(tmp_path, *defines) == 0


# an unpowered macro gives unknown outputs, which every check sees
def test_unpowered(tmp_path):
    assert failures(tmp_path, "USE_POWER_PINS", "UNPOWERED") == 5
