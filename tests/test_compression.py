# =============================================================================
# test_compression.py  Fundamental fit, power conversion and P1dB
# =============================================================================

import numpy as np
import pytest

from yerdar.compression import dbm_available, dbm_delivered, fundamental, p1db

F0 = 76.5e9


def uneven_time(periods, samples=200, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, samples)
    return 3e-9 + np.concatenate([[0], np.cumsum(steps)]) * periods / F0 / steps.sum()


# fundamental
def test_fundamental_with_harmonics_and_uneven_steps():
    t = uneven_time(3)
    phase = 2 * np.pi * F0 * t
    v = 0.1 + 0.7 * np.cos(phase + 0.3) + 0.2 * np.cos(2 * phase) + 0.05 * np.sin(3 * phase - 1)
    assert fundamental(t, v, F0) == pytest.approx(0.7, rel=1e-9)


def test_fundamental_refuses_short_record():
    t = uneven_time(1.5)
    with pytest.raises(ValueError, match="periods"):
        fundamental(t, np.cos(2 * np.pi * F0 * t), F0)


def test_fundamental_refuses_bad_time_and_nan():
    t = uneven_time(3)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="increase"):
        fundamental(t[::-1], v, F0)
    v[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fundamental(t, v, F0)


# power conversion
def test_power_conversion():
    assert dbm_available(np.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert dbm_available(0.02) == pytest.approx(-30.0, abs=1e-12)
    assert dbm_delivered(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm_delivered(np.sqrt(0.1), r=25) == pytest.approx(10 * np.log10(2), abs=1e-12)
    with pytest.raises(ValueError):
        dbm_delivered(0.0)


# P1dB of a Rapp curve: Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p)
GAIN_DB, PSAT_DBM, SMOOTHNESS = 12.0, 5.0, 2.0


def rapp_sweep(step_db=0.05):
    pin = np.arange(-40, 5 + step_db / 2, step_db)
    drive = 10 ** ((pin + GAIN_DB - PSAT_DBM) / 10)
    pout = pin + GAIN_DB - 10 / SMOOTHNESS * np.log10(1 + drive**SMOOTHNESS)
    return pin, pout


def rapp_ip1db():
    drive = (10 ** (0.1 * SMOOTHNESS) - 1) ** (1 / SMOOTHNESS)
    return PSAT_DBM - GAIN_DB + 10 * np.log10(drive)


def test_p1db_rapp():
    point = p1db(*rapp_sweep())
    assert point.gain_db == pytest.approx(GAIN_DB, abs=1e-4)
    assert point.ip1db_dbm == pytest.approx(rapp_ip1db(), abs=0.01)
    assert point.op1db_dbm == pytest.approx(rapp_ip1db() + GAIN_DB - 1, abs=0.01)


def test_p1db_descending_refused():
    pin, pout = rapp_sweep()
    with pytest.raises(ValueError, match="rise"):
        p1db(pin[::-1], pout[::-1])


def test_p1db_exact_with_expansion():
    # gain 10, 10, 10.5 (expansion), 10, 9.5, 8.5: 9 dB is crossed between -4 and 0 dBm
    pin = np.array([-20, -16, -12, -8, -4, 0.0])
    gain = np.array([10, 10, 10.5, 10, 9.5, 8.5])
    point = p1db(pin, pin + gain)
    assert point.gain_db == pytest.approx(10.0)
    assert point.ip1db_dbm == pytest.approx(-2.0, abs=1e-12)
    assert point.op1db_dbm == pytest.approx(7.0, abs=1e-12)


def test_p1db_no_compression_fails():
    pin = np.linspace(-30, 0, 7)
    with pytest.raises(ValueError, match="never"):
        p1db(pin, pin + 12 - 0.02 * (pin + 30))


def test_p1db_bad_input():
    with pytest.raises(ValueError):
        p1db([-20, -10, 0], [-8, 2, 10])
    with pytest.raises(ValueError):
        p1db([-20, -10, 0, np.nan], [-8, 2, 10, 11])
