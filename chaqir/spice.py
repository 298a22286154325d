"""ngspice runs: each in its own folder, with a copy of the kit's .spiceinit and one thread."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("mos_tt", "res_typ", 27),
    "ss_hot": ("mos_ss", "res_wcs", 125),
    "ff_cold": ("mos_ff", "res_bcs", -40),
    "sf": ("mos_sf", "res_typ", 27),
    "fs": ("mos_fs", "res_typ", 27),
    "ss_cold": ("mos_ss", "res_typ", -40),
    "ff_hot": ("mos_ff", "res_typ", 125),
}


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result."""


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not root or not path.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing ({path})")
    return path


# ngspice evaluates the OSDI devices on two OpenMP threads unless its own option says otherwise
ONE_THREAD = "\nset num_threads=1\n"
ENVIRONMENT = {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


# an error line in either stream, or the word anywhere in ngspice's stderr
ERROR_LINE = re.compile(r"^\s*error\b|\berror:", re.I | re.M)
# the two lines that ngspice writes for a measure that found nothing
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


def failed(stdout, stderr, may_fail=()):
    """Whether a run failed; a measure named in may_fail may find nothing."""
    allowed = {name.lower() for name in may_fail}

    def kept(text):
        return "\n".join(line for line in text.splitlines()
                         if not ((found := FAILED_MEASURE.match(line)) and (found[1] or found[2]).lower() in allowed))

    return bool(ERROR_LINE.search(kept(stdout)) or "error" in kept(stderr).lower())


def written(deck):
    """Files that the deck's control script writes with wrdata or write."""
    return re.findall(r"^\s*(?:wrdata|write)\s+(\S+)", deck, re.I | re.M)


def prepare(folder, init=()):
    """folder, made, with the kit's .spiceinit copied into it, held to one thread, and the lines of init after."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit().read_text() + ONE_THREAD + "".join(f"{line}\n" for line in init))
    return folder


def run(folder, deck, files=None, may_fail=(), init=()):
    """Run deck (text) in folder with files {name: text} and .spiceinit lines init; returns ngspice's output."""
    tool = shutil.which("ngspice")
    if not tool:
        raise SimulationError("ngspice is not on the PATH")
    folder = prepare(folder, init)
    # a reused folder must not hand an earlier run's waveform to the reader
    for name in written(deck) + ["deck.log"]:
        (folder / name).unlink(missing_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([tool, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=os.environ | ENVIRONMENT)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode or failed(done.stdout, done.stderr, may_fail):
        output = done.stderr + done.stdout
        said = [line.strip() for line in output.splitlines() if "error" in line.lower()] or [output.strip()[-300:]]
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}): {said[0]}")
    return done.stdout


def read_columns(path):
    """A wrdata file as an array of its columns, or SimulationError."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} is not readable: {error}") from None
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds no waveform")
    return data.T
