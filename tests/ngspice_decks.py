"""Deck runs shared by the deck tests"""

import re
import shutil
import subprocess

import pytest


def run(folder, text):
    # Run a deck and return its log, failing on a missing ngspice or any ngspice error
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^(error|.*aborted)", log), log[-2000:]
    return log


def figure(log, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    assert found, f"{name} is not in the log"
    return float(found[-1])
