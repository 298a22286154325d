"""Sizing and sign-off of the source-injected injection-locked ring oscillator on SG13G2."""

import os

# the model's matrices are 4 to 64 wide, which a threaded BLAS only slows, and the search and the
# proofs already run one process a core; this must come before numpy is first imported
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
