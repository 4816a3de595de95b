# =============================================================================
# test_post.py  Post scripts run on the generated case folders
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(module, case=None, **extra):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "YERDAR_F0_HZ")}
    if case is not None:
        env["SIGNOFF_DIR"] = str(CASES / case)
    env.update(extra)
    return subprocess.run([sys.executable, "-m", f"yerdar.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# sparam_post
BAND_FIGURES = {"s21_min_db": 10.0, "s21_mid_db": 12.0, "s11_max_db": -12.0,
                "s22_max_db": -14.0}


@pytest.mark.parametrize("case, k_ghz", [("sparam_kmin_fixed", 20.0),
                                         ("sparam_kmin_band", 60.0)])
def test_sparam_worst_case(case, k_ghz):
    values = figures(run("sparam_post", case))
    for name, expected in BAND_FIGURES.items():
        assert values[name] == pytest.approx(expected, abs=1e-4), name
    assert values["k_min"] == pytest.approx(1.025, rel=1e-5)
    assert values["mu_min"] == pytest.approx(1.25, rel=1e-5)
    assert values["k_min_ghz"] == k_ghz
    assert values["mu_min_ghz"] == k_ghz
    assert values["s21_peak_ghz"] == pytest.approx(76.6, abs=1e-6)


@pytest.mark.parametrize("case, peak_ghz", [("sparam_peak_fixed", 31.1),
                                            ("sparam_peak_band", 78.35)])
def test_sparam_peak(case, peak_ghz):
    values = figures(run("sparam_post", case))
    assert values["s21_peak_ghz"] == pytest.approx(peak_ghz, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    (None, "SIGNOFF_DIR is not set"),
    ("sparam_no_fixed", "sp_fixed.s2p is missing"),
    ("sparam_no_band", "no sp_band_N.s2p"),
    ("sparam_band_gap", "without a gap"),
    ("sparam_short", "below 1.5e+11 Hz"),
    ("sparam_sparse", "2 points in 76 to 77 GHz"),
])
def test_sparam_fails(case, message):
    assert_fails(run("sparam_post", case), message)


# compression_post
def test_compression_point():
    values = figures(run("compression_post", "compression_good"))
    assert values["ip1db_dbm"] == pytest.approx(-18.0, abs=1e-4)
    assert values["op1db_dbm"] == pytest.approx(-7.0, abs=1e-4)
    assert values["gain_ss_db"] == pytest.approx(12.0, abs=1e-4)


def test_compression_f0_from_environment():
    values = figures(run("compression_post", "compression_good", YERDAR_F0_HZ="76.5e9"))
    assert values["ip1db_dbm"] == pytest.approx(-18.0, abs=1e-4)
    assert_fails(run("compression_post", "compression_good", YERDAR_F0_HZ="fast"),
                 "not a number")


def stage_amplitudes(pin_dbm, gain1_db, gain2_db):
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    collector1 = 0.5 * source * 10 ** (gain1_db / 20)
    return source, collector1, 0.6 * collector1 * 10 ** (gain2_db / 20)


def test_compression_stage_figures():
    # -18.5 dBm is the step nearest -18 dBm, 1.5 dB above the knee of the laws
    values = figures(run("compression_post", "compression_nodes"))
    source, collector1, collector2 = stage_amplitudes(-18.5, 7.7, 9.25)
    expected = {"ip1db_dbm": -18.0, "step_pin_dbm": -18.5,
                "vce1_low_v": 1.24, "vce1_min_v": 1.24 - collector1 - 0.01 * source,
                "vce2_low_v": 1.20, "vce2_min_v": 1.20 - collector2,
                "vb1_shift_mv": -3.0, "vb2_shift_mv": 6.0,
                "ic1_ma": 6.09, "ic1_shift_pct": 1.5, "ic2_ma": 13.58, "ic2_shift_pct": -3.0,
                "ic1_swing": 1 / 6.09, "ic2_swing": 3 / 13.58,
                "stage1_gain_db": 8.0, "stage2_gain_db": 10.0,
                "stage1_drop_db": 0.3, "stage2_drop_db": 0.75, "step_drop_db": 0.75}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("case, message", [
    (None, "SIGNOFF_DIR is not set"),
    ("compression_no_nodes", "v(xlna.c1)"),
    ("compression_three", "at least 4"),
    ("compression_missing", "without a gap"),
    ("compression_swapped", "header"),
    ("compression_garbled", "compression_02.dat:41"),
    ("compression_flat", "never falls"),
])
def test_compression_fails(case, message):
    assert_fails(run("compression_post", case), message)


# device_post
def test_device_noise_parameters():
    values = figures(run("device_post", "device_good"))
    expected = {"nfmin1_db": 2.5, "rn1_ohm": 20.0, "zopt1_re": 30.0, "zopt1_im": 40.0,
                "nfmin2_db": 3.5, "rn2_ohm": 35.0, "zopt2_re": 45.0, "zopt2_im": -10.0}
    assert values == pytest.approx(expected, rel=1e-5)


def test_device_missing_stage():
    assert_fails(run("device_post", "device_one_stage"), "stage 2 has 0 rows")
    assert_fails(run("device_post", "sparam_no_band"), "device_noise.txt")
