# =============================================================================
# test_noiseparams.py  Noise parameter fit round trip
# =============================================================================

import numpy as np
import pytest
import skrf

from yerdar.noiseparams import fit_noise_parameters, noise_factor

FMIN = 10 ** 0.2
RN = 12.0
ZOPT = 25 + 15j
SOURCES = np.array([50, 20, 120, 50 + 60j, 40 - 35j, 15 + 10j])


def test_noise_factor_against_scikit_rf():
    frequency = skrf.Frequency(76.5, 76.5, 1, unit="GHz")
    ntwk = skrf.Network(frequency=frequency, s=np.zeros((1, 2, 2)), z0=50)
    gamma_opt = (ZOPT - 50) / (ZOPT + 50)
    ntwk.set_noise_a(frequency, nfmin_db=10 * np.log10(FMIN), gamma_opt=gamma_opt, rn=RN)
    expected = [ntwk.nf(zs)[0] for zs in SOURCES]
    assert noise_factor(SOURCES, FMIN, RN, ZOPT) == pytest.approx(expected, rel=1e-9)


def test_round_trip():
    f = noise_factor(SOURCES, FMIN, RN, ZOPT)
    fmin, rn, zopt = fit_noise_parameters(SOURCES, f)
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert zopt.real == pytest.approx(ZOPT.real, rel=1e-9)
    assert zopt.imag == pytest.approx(ZOPT.imag, rel=1e-9)


def test_refuses_few_or_repeated_points():
    f = noise_factor(SOURCES, FMIN, RN, ZOPT)
    with pytest.raises(ValueError, match="at least 4"):
        fit_noise_parameters(SOURCES[:3], f[:3])
    with pytest.raises(ValueError, match="distinct"):
        fit_noise_parameters(np.append(SOURCES[:3], SOURCES[0]), np.append(f[:3], f[0]))


def test_refuses_non_physical_fit():
    with pytest.raises(ValueError, match="Rn = -1"):
        fit_noise_parameters(SOURCES, noise_factor(SOURCES, 3.0, -1.0, ZOPT))
    with pytest.raises(ValueError, match="correlation"):
        fit_noise_parameters(SOURCES, np.full(len(SOURCES), 2.0))
    with pytest.raises(ValueError, match="Fmin"):
        fit_noise_parameters(SOURCES, noise_factor(SOURCES, 0.8, RN, ZOPT))
