import sys
import warnings

import numpy as np


def load(path, vectors, script, what):
    """ngspice wrdata of real vectors, each behind its own copy of the scale.

    Exits with a one-line reason on a missing or unreadable file, a row of
    another width, fewer than two rows, a NaN, or scale columns that differ.
    """
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            sys.exit(f"{script}: {path}: {str(error).splitlines()[0]}")
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors or not np.isfinite(data).all():
        sys.exit(f"{script}: {path}: expected rows of {2 * vectors} numbers ({what})")
    if any(not np.array_equal(data[:, 0], data[:, k]) for k in range(2, 2 * vectors, 2)):
        sys.exit(f"{script}: {path}: the scale columns differ")
    return data
