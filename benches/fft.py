#!/usr/bin/env python3
"""Quadrature from the phase of the output fundamentals, after each run of benches/tran.sp.

Reads the run's log and tran_wave.txt from the run folder ($SIGNOFF_DIR, or the one argument) and
prints quad_fft_deg over the intervals that the deck took its zero-crossing figure over, and
quad_diff_deg, the greatest difference between the two figures in any interval.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir.benches import values as printed  # noqa: E402


class PostError(RuntimeError):
    """A run folder that does not hold what the post script needs."""


def wave(path):
    """(time, out_i, out_q) from a wrdata file of two vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PostError(f"{path} can't be read: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise PostError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not 4 columns of a waveform")
    if not np.isfinite(data).all() or not np.array_equal(data[:, 0], data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path} holds a value that is not finite or a time axis that does not rise")
    return data[:, 0], data[:, 1], data[:, 3]


def fundamental(time, signal, start, stop, period):
    """Fourier coefficient of signal at 1 / period over start to stop, by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop - start < period:
        raise PostError(f"the interval {start:.4e} to {stop:.4e} s is not inside the waveform or shorter than a period")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values * np.exp(-2j * math.pi * points / period), points)


def deviation(time, out_i, out_q, start, stop, period):
    """Deviation from 90 deg of Q's lag behind I at the fundamental, in degrees, Q late positive."""
    lag = math.degrees(np.angle(fundamental(time, out_i, start, stop, period)) - np.angle(fundamental(time, out_q, start, stop, period)))
    return (lag - 90 + 180) % 360 - 180


def figures(folder):
    """{name: value} to print for the run in folder; empty when the deck found the run unlocked or
    printed no deviation, because a set of crossings was irregular."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise PostError(f"the run's log can't be read: {error}") from None
    values = printed(log)
    if values.get("unlocked") not in ([0.0], [1.0]):
        raise PostError(f"the log holds unlocked = {values.get('unlocked')}, not one 0 or 1")
    if values["unlocked"] == [1.0]:
        return {}
    irregular = values.get("irregular_sets", [])
    if len(irregular) != 1 or not math.isfinite(irregular[0]) or irregular[0] < 0 or irregular[0] % 1:
        raise PostError(f"the log holds irregular_sets = {irregular}, not one count")
    if irregular[0] > 0:
        return {}

    starts, stops, zero_crossing = (values.get(name, []) for name in ("interval_start", "interval_stop", "interval_dev_deg"))
    if not starts or not len(starts) == len(stops) == len(zero_crossing):
        raise PostError(f"the log holds {len(starts)} interval starts, {len(stops)} stops and {len(zero_crossing)} deviations")
    if len(values.get("injection_ghz", [])) != 1 or not values["injection_ghz"][0] > 0:
        raise PostError(f"the log holds injection_ghz = {values.get('injection_ghz')}, not one frequency")
    if not np.isfinite(starts + stops + zero_crossing).all():
        raise PostError("the log holds an interval or a deviation that is not finite")
    period = 2 / (values["injection_ghz"][0] * 1e9)

    time, out_i, out_q = wave(folder / "tran_wave.txt")
    fft = [deviation(time, out_i, out_q, start, stop, period) for start, stop in zip(starts, stops)]
    greatest = max(fft, key=abs)
    return {"quad_fft_deg": greatest, "quad_diff_deg": max(abs(a - b) for a, b in zip(fft, zero_crossing))}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fft.py: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except PostError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
