import importlib.util
from pathlib import Path

import pytest

from chaqir import benches, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench_script(name, folder=benches.BENCHES):
    """A script under benches/, or another folder of scripts, which is no package, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, Path(folder) / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def study_script(name):
    """A script under studies/ loaded as a module."""
    return bench_script(name, ROOT / "studies")


@pytest.fixture
def record_path():
    return ROOT / "designs" / "ilro.toml"


@pytest.fixture
def first_cut_path():
    return CASES / "record_first_cut.toml"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in its own folder through chaqir.spice.run; returns its output or raises SimulationError."""
    def run(deck, name="deck"):
        if (tmp_path / name).exists():
            raise spice.SimulationError(f"two decks named {name}")
        return spice.run(tmp_path / name, deck)

    return run
