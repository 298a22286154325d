"""Sizing and sign-off of the source-injected injection-locked ring oscillator on SG13G2."""
