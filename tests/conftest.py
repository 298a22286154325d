import os
import shutil
import subprocess
from pathlib import Path

import pytest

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
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert init.is_file(), f"{init} is missing"

    def run(deck, name="deck"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run([tool, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout

    return run
