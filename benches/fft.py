#!/usr/bin/env python3
"""Quadrature and balance from the output fundamentals, after each run of benches/tran.sp."""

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


# the least fundamental amplitude of an output, as a share of its range over the interval
FUNDAMENTAL_SHARE = 0.01
# the image rejection of two outputs that match exactly, which has no finite value
IRR_CAP_DB = 200.0


def deviation(first, second):
    """Deviation from 90 deg of the lag of fundamental second behind fundamental first, in degrees, late positive."""
    lag = math.degrees(np.angle(first) - np.angle(second))
    return (lag - 90 + 180) % 360 - 180


def amplitude_difference(first, second):
    """Amplitude of fundamental first less that of second, in percent of their mean."""
    return 100 * (abs(first) - abs(second)) / ((abs(first) + abs(second)) / 2)


def image_rejection(ratio, error_deg):
    """Image rejection (dB) of a linear quadrature mixer whose Q path has ratio times the I path's gain and
    a quadrature error of error_deg: (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2)."""
    cosine = math.cos(math.radians(error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio ** 2
    image = 1 + ratio ** 2 - 2 * ratio * cosine
    if image <= wanted * 10 ** (-IRR_CAP_DB / 10):
        return IRR_CAP_DB
    return 10 * math.log10(wanted / image)


def interval_figures(time, out_i, out_q, start, stop, period):
    """(deviation in deg, amplitude difference in %, image rejection in dB) of the fundamentals over one interval."""
    first, second = (fundamental(time, signal, start, stop, period) for signal in (out_i, out_q))
    inside = (time >= start) & (time <= stop)
    for name, signal, found in (("I", out_i, first), ("Q", out_q, second)):
        # a square wave's fundamental is 0.64 of its range and a sine's 0.5, so a hundredth is none
        span = np.ptp(signal[inside]) if inside.any() else 0.0
        if not (span > 0 and 2 * abs(found) / (stop - start) > FUNDAMENTAL_SHARE * span):
            raise PostError(f"{name} has no fundamental over {start:.4e} to {stop:.4e} s")
    error = deviation(first, second)
    return error, amplitude_difference(first, second), image_rejection(abs(second) / abs(first), error)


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
    fft, balance, rejection = zip(*(interval_figures(time, out_i, out_q, start, stop, period) for start, stop in zip(starts, stops)))
    greatest, most = max(fft, key=abs), max(balance, key=abs)
    return {"quad_fft_deg": greatest, "quad_fund_err_deg": abs(greatest),
            "quad_diff_deg": max(abs(a - b) for a, b in zip(fft, zero_crossing)),
            "amp_diff_pct": most, "amp_balance_pct": abs(most), "irr_db": min(rejection)}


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
