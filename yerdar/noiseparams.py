# =============================================================================
# noiseparams.py  Noise parameters from source-pull noise factors
# =============================================================================

import numpy as np


def noise_factor(zs, fmin, rn, zopt):
    """Noise factor (linear) at source impedance zs."""
    ys = 1 / np.asarray(zs, dtype=complex)
    yopt = 1 / complex(zopt)
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


def fit_noise_parameters(zs, f):
    """Fmin (linear), Rn (ohm) and Zopt (ohm) from noise factors f at source impedances zs."""
    zs = np.asarray(zs, dtype=complex).ravel()
    f = np.asarray(f, dtype=float).ravel()
    if zs.shape != f.shape:
        raise ValueError("source impedances and noise factors differ in number")
    if len(zs) < 4:
        raise ValueError(f"{len(zs)} source impedances, at least 4 are needed")
    if not (np.all(np.isfinite(zs)) and np.all(np.isfinite(f))):
        raise ValueError("a source impedance or noise factor is not finite")
    if np.any(zs.real <= 0):
        raise ValueError("every source impedance needs a positive real part")
    if len(np.unique(np.round(zs, 9))) < len(zs):
        raise ValueError("source impedances are not distinct")

    # F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d
    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    basis = np.column_stack([gs, gs**2 + bs**2, bs, np.ones_like(gs)])
    (a, b, c, d), _, rank, _ = np.linalg.lstsq(basis, f * gs, rcond=None)
    if rank < 4:
        raise ValueError("source impedances do not determine the four noise parameters")

    rn = b
    if rn <= 0:
        raise ValueError(f"fit gives Rn = {rn:.4g} ohm, not physical")
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt**2
    if gopt_squared <= 0:
        raise ValueError(f"fit gives Gopt^2 = {gopt_squared:.4g} S^2, not physical")
    gopt = np.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    if fmin < 1 - 1e-9:
        raise ValueError(f"fit gives Fmin = {fmin:.6g}, below 1")

    # The noise correlation matrix must be positive semidefinite, which needs
    # Fmin - 1 <= 4 Rn Gopt. A flat F(Zs) fits with Rn near zero and fails here.
    if fmin - 1 > 4 * rn * gopt * (1 + 1e-6) + 1e-9:
        raise ValueError(f"fit gives Fmin - 1 = {fmin - 1:.4g} above 4 Rn Gopt = "
                         f"{4 * rn * gopt:.4g}, no valid noise correlation")
    return float(fmin), float(rn), complex(1 / (gopt + 1j * bopt))
