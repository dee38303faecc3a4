import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(bench):
    """The measuring cards of a bench deck, continuation lines joined: .meas, .csparam, behavioural
    probes, injection probes and the .control block."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text().replace("\n+", " ")
    control = re.findall(r"(?ims)^\.control\b.*?^\.endc\b", text)
    return [line for line in text.split("\n") if line.lower().startswith((".meas", ".csparam", "b", "vprobe", "iprobe"))] + control


class Run:
    def __init__(self, figures, failed, log):
        self.figures, self.failed, self.log = figures, failed, log
        self.errors = [line for line in log.split("\n") if re.search(r"(?i)\berror\b", line)]


def simulate(case, bench, folder, params=None):
    """A stimulus from tests/cases with the bench's own measures, in ngspice."""
    stimulus = (CASES / case).read_text()
    lines = [stimulus.rstrip("\n").removesuffix(".end").rstrip(), *(f".param {k}={v}" for k, v in (params or {}).items()),
             *measures(bench), ".end", ""]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    failed = set(re.findall(r"meas \w+ (\w+) .*failed", log)) | set(re.findall(r"(?i)measure\s+(\w+)\s.*?:\s*(?:out of interval|failed)", log))
    return Run({name: float(value) for name, value in FIGURE.findall(run.stdout)}, failed, log)


@pytest.fixture
def sim(tmp_path):
    def run(case, bench, **params):
        return simulate(case, bench, tmp_path, params)
    return run
