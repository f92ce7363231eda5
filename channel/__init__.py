"""Gurd coil channel"""

import os

# Keep numpy on one core: the channel runs beside the corner simulations
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
