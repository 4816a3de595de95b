# =============================================================================
# compression.py  Fundamental amplitude and 1 dB compression point
# =============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass
class CompressionPoint:
    ip1db_dbm: float
    op1db_dbm: float
    gain_db: float


def harmonic_fit(t, v, f0, harmonics=3):
    """DC level and peak amplitude at f0 from a least-squares fit of harmonics."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and voltage must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if not (f0 > 0 and harmonics >= 1):
        raise ValueError("f0 must be positive and harmonics at least 1")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    periods = (t[-1] - t[0]) * f0
    if periods < 2 * (1 - 1e-6):
        raise ValueError(f"waveform spans {periods:.3g} periods, at least 2 are needed")

    phase = 2 * np.pi * f0 * (t - t[0])
    columns = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("too few samples to fit the harmonics")
    return float(coefficients[0]), float(np.hypot(coefficients[1], coefficients[2]))


def fundamental(t, v, f0, harmonics=3):
    """Peak amplitude at f0 from a least-squares fit of DC and harmonics."""
    return harmonic_fit(t, v, f0, harmonics)[1]


def p1db(pin_dbm, pout_dbm):
    """Input and output 1 dB compression points of an ascending power sweep."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError("input and output power must be 1-D arrays of equal length")
    if len(pin) < 4:
        raise ValueError(f"{len(pin)} sweep points, at least 4 are needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise ValueError("sweep holds a non-finite value")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power must rise strictly through the sweep")

    gain = pout - pin
    gain_ss = gain[:2].mean()
    target = gain_ss - 1

    # First point at or below the target; the gain may expand before it.
    below = np.nonzero(gain[1:] <= target)[0]
    if len(below) == 0:
        raise ValueError(f"gain never falls 1 dB below {gain_ss:.3f} dB within the sweep")
    upper = below[0] + 1
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    ip1db = pin[lower] + fraction * (pin[upper] - pin[lower])
    return CompressionPoint(float(ip1db), float(ip1db + target), float(gain_ss))


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if not np.all(np.isfinite(watts) & (watts > 0)):
        raise ValueError("power must be positive and finite")
    return 10 * np.log10(watts * 1e3)


def dbm_available(a, r=50):
    """Available power of an open-circuit peak amplitude a behind r."""
    return dbm(np.square(a) / (8 * r))


def dbm_delivered(v, r=50):
    """Power of a peak amplitude v across a load r."""
    return dbm(np.square(v) / (2 * r))
