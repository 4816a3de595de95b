# =============================================================================
# test_sweeps.py  Two-tone and tone-sweep figures of the model sweeps
# =============================================================================

import numpy as np
import pytest

from yerdar import sweeps
from yerdar.model import ModelError

LINEAR, CUBIC = 4.0, 2.0


def cubic_stage(emf):
    return LINEAR*emf - CUBIC*emf**3


def write_pairs(folder, stage, settle=200e-12):
    step = 1/(8*76.5e9)
    time = np.arange(0, settle + sweeps.WINDOW + step/2, step)
    for index, power in enumerate(sweeps.PAIR_POWERS):
        peak = np.sqrt(8*50*1e-3*10**(power/10))
        emf = peak*(np.sin(2*np.pi*sweeps.TONE1*time) + np.sin(2*np.pi*sweeps.TONE2*time))
        np.savetxt(folder/f"twotone_{index:02d}.dat", np.column_stack([time, stage(emf)]),
                   header="time v(rfout)", comments="")


def test_intercept_of_a_cubic(tmp_path):
    write_pairs(tmp_path, cubic_stage)
    figures, points = sweeps.intercept_figures(tmp_path)

    # the tones' EMF peak at which IM3 equals the fundamental
    peak = np.sqrt(4*LINEAR/(3*CUBIC))
    expected = 10*np.log10(peak**2/(8*50)/1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)

    gain = 10*np.log10(LINEAR**2*4)
    assert figures["oip3_dbm"] - figures["iip3_dbm"] == pytest.approx(gain, abs=0.05)
    assert points[1][2] - points[0][2] == pytest.approx(15, abs=0.1)


def test_intercept_of_a_linear_stage_fails(tmp_path):
    write_pairs(tmp_path, lambda emf: LINEAR*emf)
    with pytest.raises(ModelError):
        sweeps.intercept_figures(tmp_path)


def test_tone_amplitudes_keep_their_order():
    time = np.arange(0, sweeps.WINDOW, 1/(8*76.5e9))
    voltage = 0.3*np.sin(2*np.pi*sweeps.TONE1*time) + 0.01*np.cos(2*np.pi*sweeps.TONE2*time)
    first, second = sweeps.tone_amplitudes(time, voltage, (sweeps.TONE1, sweeps.TONE2))
    assert first == pytest.approx(0.3, rel=1e-6)
    assert second == pytest.approx(0.01, rel=1e-6)


def test_failed_run_refused(tmp_path):
    path = tmp_path/"tone_00.dat"
    path.write_text("run 0 failed\n")
    with pytest.raises(ModelError):
        sweeps.read_waveform(path, 3)


def test_dbm_of_one_volt_peak():
    assert sweeps.dbm_delivered(1.0) == pytest.approx(10*np.log10(1000/100))
