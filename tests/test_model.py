# =============================================================================
# test_model.py  Model parameters from block runs
# =============================================================================

import numpy as np
import pytest

from yerdar import model
from yerdar.model import ModelError

MATCH = """
.subckt yerdar_match RFIN RFI E1 C1 VC1 I2 C2 VC2 RFO RFOUT VSS fq=76.5e9 fdc=0
.param fcap        = 76.5e9
.param c_stub_in   = 20f
.param l_input     = 120p
.param l_emitter   = 25p
.param l_choke1    = 54p
.param l_inter     = 5p
.param l_choke2    = 25p
.param l_output    = 15p
.param c_stub_out  = 130f
cstub_in rfin vss {c_stub_in}
.ends yerdar_match
"""


#------------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("54p", 54e-12), ("1.5meg", 1.5e6), ("2k", 2e3),
                                         ("130f", 130e-15), ("-3e-3", -3e-3), ("7", 7.0)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(ModelError):
        model.spice_number("p54")


def test_match_values():
    values = model.read_match(MATCH)
    assert values["l_choke1"] == pytest.approx(54e-12)
    assert values["c_stub_out"] == pytest.approx(130e-15)
    assert "fcap" not in values


def test_match_missing_element():
    with pytest.raises(ModelError, match="l_inter"):
        model.read_match(MATCH.replace(".param l_inter     = 5p\n", ""))


def test_match_absent():
    with pytest.raises(ModelError):
        model.read_match(".subckt other A B\n.ends other\n")


def write_admittances(path, entries):
    lines = ["column row re im"] + [f"{c} {r} {v.real} {v.imag}" for (r, c), v in entries.items()]
    path.write_text("\n".join(lines) + "\n")


def test_admittances_placed_by_row_and_column(tmp_path):
    entries = {(1, 1): 1 + 2j, (1, 2): 3 + 4j, (2, 1): 5 + 6j, (2, 2): 7 + 8j}
    write_admittances(tmp_path/"y.txt", entries)
    matrix = model.read_admittances(tmp_path/"y.txt", ports=2)
    assert matrix[0, 1] == 3 + 4j
    assert matrix[1, 0] == 5 + 6j


def test_admittances_missing_entry(tmp_path):
    write_admittances(tmp_path/"y.txt", {(1, 1): 1, (1, 2): 1, (2, 1): 1})
    with pytest.raises(ModelError, match="missing"):
        model.read_admittances(tmp_path/"y.txt", ports=2)


def test_admittances_twice(tmp_path):
    path = tmp_path/"y.txt"
    path.write_text("column row re im\n1 1 1 0\n1 1 2 0\n1 2 0 0\n2 1 0 0\n2 2 0 0\n")
    with pytest.raises(ModelError, match="twice"):
        model.read_admittances(path, ports=2)


def test_admittances_garbled(tmp_path):
    path = tmp_path/"y.txt"
    path.write_text("column row re im\n1 1 1 0\n1 2 x 0\n2 1 0 0\n2 2 0 0\n")
    with pytest.raises(ModelError, match=":3:"):
        model.read_admittances(path, ports=2)


def test_pairs_missing_and_garbled(tmp_path):
    path = tmp_path/"bias.txt"
    path.write_text("idd_on 0.02\n")
    with pytest.raises(ModelError, match="idd_off"):
        model.read_pairs(path, ("idd_on", "idd_off"))
    path.write_text("idd_on 0.02\nidd_off nan\n")
    with pytest.raises(ModelError, match="non-finite"):
        model.read_pairs(path, ("idd_on", "idd_off"))


#------------------------------------------------------------------------------
# Transconductance
#------------------------------------------------------------------------------

def hybrid_pi(gm, common_to_ground=None):
    """Y over (b, e, c) of a pi network with a current source, or over (b, c)."""
    y_be, y_bc, y_ce = 0.01 + 0.02j, 0.001 + 0.004j, 0.002 + 0.003j
    y = np.array([[y_be + y_bc, -y_be, -y_bc],
                  [-y_be, y_be + y_ce, -y_ce],
                  [-y_bc, -y_ce, y_bc + y_ce]], dtype=complex)
    y[2, 0] += gm
    y[2, 1] -= gm
    y[1, 0] -= gm
    y[1, 1] += gm
    if common_to_ground is not None:
        y[1, 1] += common_to_ground
    return y


@pytest.mark.parametrize("gm", [0.06 - 0.02j, -0.05 + 0.01j])
def test_split_with_common(gm):
    linear, transfer = model.split_transconductance(hybrid_pi(gm, 0.5j), 2, 0, 1)
    assert transfer == pytest.approx(gm)
    assert np.allclose(linear, linear.T)


def test_split_to_ground_and_swapped_ports():
    y = hybrid_pi(0.06 - 0.02j)
    grounded = y[np.ix_([0, 2], [0, 2])]
    linear, transfer = model.split_transconductance(grounded, 1, 0)
    assert transfer == pytest.approx(0.06 - 0.02j)
    assert np.allclose(linear, linear.T)

    # with the ports swapped the source runs the other way
    swapped = grounded[::-1, ::-1]
    _, backwards = model.split_transconductance(swapped, 0, 1)
    assert backwards == pytest.approx(0.06 - 0.02j)
    _, reversed_sign = model.split_transconductance(swapped, 1, 0)
    assert reversed_sign == pytest.approx(-(0.06 - 0.02j))


#------------------------------------------------------------------------------
# Compression
#------------------------------------------------------------------------------

def test_tanh_peak_by_sampling():
    peak = model.tanh_compression_peak()
    theta = np.linspace(0, 2*np.pi, 4096, endpoint=False)
    fundamental = 2*np.mean(np.tanh(peak*np.sin(theta))*np.sin(theta))
    assert fundamental/peak == pytest.approx(10**(-1/20), rel=1e-6)
    assert 0.6 < peak < 0.8


def test_compression_peak_known_curve():
    p0 = 0.2
    peaks = np.geomspace(1e-4, 1.0, 400)
    gains = 6 - 10*np.log10(1 + (peaks/p0)**2)
    expected = p0*np.sqrt(10**0.1 - 1)
    assert model.compression_peak(peaks, gains) == pytest.approx(expected, rel=2e-3)


def test_compression_peak_never_reached():
    peaks = np.geomspace(0.01, 0.1, 20)
    with pytest.raises(ModelError, match="never"):
        model.compression_peak(peaks, np.full(20, 6.0))


def test_compression_peak_not_rising():
    peaks = np.geomspace(0.01, 1.0, 20)[::-1]
    with pytest.raises(ModelError, match="rise"):
        model.compression_peak(peaks, np.linspace(6, 0, 20))


def test_tanh_stage_recovered_from_ramp():
    # a tanh stage of known vsat, driven like the block run
    f0, vsat, gain = 76.5e9, 0.3, 2.0
    settle, ramp = 100e-12, 64/f0
    time = np.arange(0, settle + ramp, 1/(64*f0))
    envelope = 5e-3*np.exp(np.maximum(time - settle, 0)/(ramp/np.log(10**(50/20))))
    vin = envelope*np.sin(2*np.pi*f0*time)
    vout = gain*vsat*np.tanh(vin/vsat)

    peaks, gains = model.gain_curve(time, vin, vout, f0, settle)
    assert gains[0] == pytest.approx(20*np.log10(gain), abs=0.01)
    fitted = model.compression_peak(peaks, gains)/model.tanh_compression_peak()
    assert fitted == pytest.approx(vsat, rel=0.05)


def test_gain_curve_too_short():
    f0 = 76.5e9
    time = np.arange(0, 4/f0, 1/(64*f0))
    vin = np.sin(2*np.pi*f0*time)
    with pytest.raises(ModelError, match="windows"):
        model.gain_curve(time, vin, vin, f0, 0)


#------------------------------------------------------------------------------
# Card
#------------------------------------------------------------------------------

@pytest.mark.parametrize("transfer", [0.0725 - 0.0188j, 0.0949 - 0.0184j])
def test_lag_meets_transfer_at_f0(transfer):
    gm0, taum = model.lagging_transconductance(transfer)
    at_f0 = gm0/(1 + 2j*np.pi*model.F0*taum)
    assert at_f0 == pytest.approx(transfer)
    assert taum > 0


@pytest.mark.parametrize("transfer", [0.07 + 0.01j, -0.07 - 0.01j])
def test_lag_refuses_a_lead(transfer):
    with pytest.raises(ModelError, match="lag"):
        model.lagging_transconductance(transfer)


def test_loss_resistance_is_q_of_15():
    resistance = model.loss_resistance(54e-12)
    assert 2*np.pi*76.5e9*54e-12/resistance == pytest.approx(15)


def test_card_lists_every_value(tmp_path):
    path = tmp_path/"card.model"
    model.write_card(path, {"s1_gm0": 0.06, "quality": 15}, "tt")
    text = path.read_text()
    assert ".model yerdar_lna_fit yerdar_lna" in text
    assert "s1_gm0" in text and "quality" in text
    assert text.splitlines()[1].startswith("* Generated by")
