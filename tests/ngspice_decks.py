"""Deck runs shared by the deck tests"""

import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cores import run_simulation  # noqa: E402

# The longest driver deck, the whole bench at tt, takes about 60 CPU s, so a run still going at this many is a runaway
DECK_CPU_S = 600


def run(folder, text):
    # Run a deck and return its log, failing on a missing ngspice or any ngspice error
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(text)
    done = run_simulation(["ngspice", "-b", "deck.sp"], DECK_CPU_S, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^(error|.*aborted)", log), log[-2000:]
    return log


def figure(log, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    assert found, f"{name} is not in the log"
    return float(found[-1])
