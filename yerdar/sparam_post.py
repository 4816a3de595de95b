# =============================================================================
# sparam_post.py  S21, match and stability figures from S-parameter runs
# =============================================================================

import re
import sys

import numpy as np

from yerdar.post import PostError, run_folder
from yerdar.stability import mu, mu_prime, rollett_k
from yerdar.touchstone import read_s2p

FIXED_FMIN_HZ = 0.1e9
FIXED_FMAX_HZ = 150e9
BAND_LOW_HZ   = 76e9
BAND_HIGH_HZ  = 77e9
MID_HZ        = 76.5e9
BAND_POINTS   = 3
TOLERANCE     = 1e-6


def band_files(folder):
    found = {}
    for path in folder.glob("sp_band_*.s2p"):
        match = re.fullmatch(r"sp_band_(\d+)\.s2p", path.name)
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise PostError(f"{folder}: no sp_band_N.s2p file")
    expected = list(range(1, len(found) + 1))
    if sorted(found) != expected:
        raise PostError(f"{folder}: band files are numbered {sorted(found)}, "
                        f"expected 1 to {len(found)} without a gap")
    return [found[index] for index in expected]


def magnitude_db(values):
    return 20 * np.log10(np.abs(values))


def band_figures(fixed):
    low = BAND_LOW_HZ * (1 - TOLERANCE)
    high = BAND_HIGH_HZ * (1 + TOLERANCE)
    band = (fixed.freq >= low) & (fixed.freq <= high)
    if band.sum() < BAND_POINTS:
        raise PostError(f"sp_fixed.s2p has {band.sum()} points in 76 to 77 GHz, "
                        f"at least {BAND_POINTS} are needed")

    s21_db = magnitude_db(fixed.s[:, 1, 0])
    on_mid = np.isclose(fixed.freq, MID_HZ, rtol=TOLERANCE, atol=0)
    if on_mid.any():
        s21_mid = s21_db[on_mid][0]
    else:
        s21_mid = np.interp(MID_HZ, fixed.freq, s21_db)

    return {
        "s21_min_db": s21_db[band].min(),
        "s21_mid_db": s21_mid,
        "s11_max_db": magnitude_db(fixed.s[band, 0, 0]).max(),
        "s22_max_db": magnitude_db(fixed.s[band, 1, 1]).max(),
    }


def worst_case(networks, measure):
    """Least value of measure over every point of every network, and its frequency."""
    values = np.concatenate([measure(network.s) for network in networks])
    freq = np.concatenate([network.freq for network in networks])
    index = int(np.argmin(values))
    return values[index], freq[index]


def peak_frequency(networks):
    """Frequency of the largest |S21| over every point of every network."""
    magnitude = np.concatenate([np.abs(network.s[:, 1, 0]) for network in networks])
    freq = np.concatenate([network.freq for network in networks])
    return freq[int(np.argmax(magnitude))]


def least_mu(s):
    return np.minimum(mu(s), mu_prime(s))


def measure(folder):
    fixed_path = folder / "sp_fixed.s2p"
    if not fixed_path.is_file():
        raise PostError(f"{fixed_path} is missing")
    bands = band_files(folder)

    fixed = read_s2p(fixed_path, fmin=FIXED_FMIN_HZ, fmax=FIXED_FMAX_HZ)
    networks = [fixed] + [read_s2p(path) for path in bands]

    figures = band_figures(fixed)
    k_min, k_freq = worst_case(networks, rollett_k)
    mu_min, mu_freq = worst_case(networks, least_mu)
    figures.update(k_min=k_min, k_min_ghz=k_freq / 1e9, mu_min=mu_min, mu_min_ghz=mu_freq / 1e9)
    figures["s21_peak_ghz"] = peak_frequency(networks) / 1e9

    for name, value in figures.items():
        if not np.isfinite(value):
            raise PostError(f"{name} is {value}, not a finite number")
    return figures


def main():
    try:
        figures = measure(run_folder())
    except (PostError, OSError, ValueError) as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
