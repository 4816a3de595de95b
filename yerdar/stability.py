# =============================================================================
# stability.py  Rollett K and Edwards-Sinsky mu of a two-port
# =============================================================================

import numpy as np


def determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def ratio(numerator, denominator):
    # A zero denominator means a unilateral or isolated two-port. Return inf
    # there so that a worst-case pick never meets a nan.
    out = np.full(numerator.shape, np.inf)
    return np.divide(numerator, denominator, out=out, where=denominator != 0)


def rollett_k(s):
    s = np.asarray(s, dtype=complex)
    delta = determinant(s)
    numerator = 1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2
    return ratio(numerator, 2 * abs(s[:, 0, 1] * s[:, 1, 0]))


def mu(s):
    """Load-side Edwards-Sinsky mu."""
    s = np.asarray(s, dtype=complex)
    delta = determinant(s)
    numerator = 1 - abs(s[:, 0, 0]) ** 2
    denominator = abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0])
    return ratio(numerator, denominator)


def mu_prime(s):
    """Source-side Edwards-Sinsky mu."""
    s = np.asarray(s, dtype=complex)
    return mu(s[:, ::-1, ::-1])
