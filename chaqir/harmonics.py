"""Harmonics of a pulse train and the second-to-fundamental ratio of the paper's Appendix A."""

import argparse
import math
import numbers

PAPER_CASES = (0.40, 0.49)
PAPER_SUPPRESSION_DB = 25.0
DIVIDE_BY_3_DUTY = 1 / 3


def _duty(duty):
    if isinstance(duty, bool) or not isinstance(duty, numbers.Real):
        raise ValueError(f"duty = {duty!r} is not a number")
    if not 0 < duty < 1:
        raise ValueError(f"duty = {duty!r} must lie strictly between 0 and 1")
    return float(duty)


def _order(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise ValueError(f"harmonic order n = {n!r} is not a whole number")
    if n < 1:
        raise ValueError(f"harmonic order n = {n!r} must be 1 or more")
    return int(n)


def harmonic(n, duty):
    """Amplitude of the n-th harmonic of a unit-height pulse train of the given duty, 2 |sin(n pi D)| / (n pi)."""
    n = _order(n)
    duty = _duty(duty)
    return 2 * abs(math.sin(n * math.pi * duty)) / (n * math.pi)


def second_to_fundamental(duty):
    """Second harmonic over fundamental, |cos(pi D)|."""
    duty = _duty(duty)

    # written as a sine of the distance from 50% so that D = 0.5 gives exactly zero
    return abs(math.sin(math.pi * (0.5 - duty)))


def second_to_fundamental_db(duty):
    ratio = second_to_fundamental(duty)
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir appendix",
                                     description="second-to-fundamental ratio of a pulse train, against the paper's Appendix A")
    parser.parse_args(argv)

    low, high = PAPER_CASES
    print("duty     H2/H1")
    for duty in PAPER_CASES:
        print(f"{duty:6.1%}   {second_to_fundamental_db(duty):7.2f} dB")
    print(f"{DIVIDE_BY_3_DUTY:6.1%}   {second_to_fundamental_db(DIVIDE_BY_3_DUTY):7.2f} dB   one divide-by-3 output")

    suppression = second_to_fundamental_db(low) - second_to_fundamental_db(high)
    print(f"suppression from {low:.0%} to {high:.0%}: {suppression:.2f} dB computed, "
          f"{PAPER_SUPPRESSION_DB:.0f} dB stated in the paper (computed minus stated {suppression - PAPER_SUPPRESSION_DB:+.2f} dB)")

    from_divider = second_to_fundamental_db(DIVIDE_BY_3_DUTY) - second_to_fundamental_db(high)
    print(f"suppression from {DIVIDE_BY_3_DUTY:.1%} to {high:.0%}: {from_divider:.2f} dB computed")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
