# ==============================================================================
# deck_runs.py    bench decks run on known stand-ins
# ==============================================================================

import re
import shutil
import subprocess

import pytest


def edited(text, changes):
    """text with each (old, new) replaced; every old must be there."""
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def run_deck(deck, folder):
    """ngspice's output of one deck, and its 'name = number' lines as figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    text = result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return text, found
