import os
import shutil
import subprocess
from pathlib import Path

import pytest

from chaqir import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def record_path():
    return ROOT / "designs" / "ilro.toml"


@pytest.fixture
def first_cut_path():
    return CASES / "record_first_cut.toml"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in its own folder with a copy of the kit's .spiceinit; returns its output."""
    tool = shutil.which("ngspice")
    assert tool, "ngspice is not on the PATH"

    def run(deck, name="deck"):
        assert not (tmp_path / name).exists(), f"two decks named {name}"
        folder = spice.prepare(tmp_path / name)
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run([tool, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=os.environ | spice.ENVIRONMENT)
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout

    return run
