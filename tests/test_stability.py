# =============================================================================
# test_stability.py  Rollett K and mu against hand values and scikit-rf
# =============================================================================

import numpy as np
import pytest
import skrf

from yerdar.stability import mu, mu_prime, rollett_k


def network(s):
    return skrf.Network(frequency=skrf.Frequency(76, 77, len(s), unit="GHz"), s=s, z0=50)


def circle(sc):
    """Center and radius of a stability circle from its loci (last point repeats the first)."""
    points = sc[:-1]
    center = points.mean(axis=0)
    return center, abs(points[0] - center)


def mu_from_circle(ntwk, port):
    # mu is the signed distance from the origin to the stability circle,
    # positive when |S_port|^2 > |delta|^2
    s = ntwk.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    center, radius = circle(ntwk.stability_circle(target_port=port, npoints=721))
    return np.sign(abs(s[:, port, port]) ** 2 - abs(delta) ** 2) * (abs(center) - radius)


# matched 6 dB pad
def test_matched_pad():
    s = np.array([[[0, 0.5], [0.5, 0]]] * 2, dtype=complex)
    assert rollett_k(s) == pytest.approx([2.125, 2.125], rel=1e-12)
    assert mu(s) == pytest.approx([4.0, 4.0], rel=1e-12)
    assert mu_prime(s) == pytest.approx([4.0, 4.0], rel=1e-12)
    assert rollett_k(s) == pytest.approx(network(s).stability, rel=1e-12)


# asymmetric, potentially unstable two-port and its flip
def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


ACTIVE = np.array([
    [[polar(0.85, -40), polar(0.12, 30)], [polar(3.5, 100), polar(0.6, -60)]],
    [[polar(0.30, -70), polar(0.05, 45)], [polar(2.0, 80), polar(0.7, -90)]],
])


def test_active_two_port_against_scikit_rf():
    ntwk = network(ACTIVE)
    assert rollett_k(ACTIVE) == pytest.approx(ntwk.stability, rel=1e-12)
    assert mu(ACTIVE) == pytest.approx(mu_from_circle(ntwk, 1), rel=1e-9)
    assert mu_prime(ACTIVE) == pytest.approx(mu_from_circle(ntwk, 0), rel=1e-9)
    assert rollett_k(ACTIVE)[0] < 1
    assert mu(ACTIVE)[0] < 1


def test_ports_swapped():
    ntwk = network(ACTIVE)
    flipped = ntwk.flipped().s
    assert rollett_k(flipped) == pytest.approx(rollett_k(ACTIVE), rel=1e-12)
    assert rollett_k(flipped) == pytest.approx(ntwk.flipped().stability, rel=1e-12)
    assert mu(flipped) == pytest.approx(mu_prime(ACTIVE), rel=1e-12)
    assert mu_prime(flipped) == pytest.approx(mu(ACTIVE), rel=1e-12)
    assert not np.allclose(mu(ACTIVE), mu_prime(ACTIVE))


def test_unilateral_gives_inf():
    s = np.array([[[0.3, 0], [4, 0.2]], [[0, 0], [0, 0]]], dtype=complex)
    assert np.all(np.isinf(rollett_k(s)))
    assert not np.any(np.isnan(mu(s)))
    assert not np.any(np.isnan(mu_prime(s)))
    # delta = S11 S22 = 0.06, so mu = 0.91 / |0.2 - 0.06 * 0.3| = 5
    assert mu(s)[0] == pytest.approx(5.0, rel=1e-12)
