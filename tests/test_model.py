# =============================================================================
# test_model.py  Model parameters from block runs
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from yerdar import model
from yerdar.model import ModelError

MATCH = """
.subckt yerdar_match RFIN RFI E1 C1 VC1 I2 E2 C2 VC2 RFO RFOUT VSS fq=76.5e9 fdc=0
.param fcap        = 76.5e9
.param c_stub_in   = 25f
.param l_input     = 100p
.param l_emitter   = 26p
.param l_choke1    = 59p
.param l_inter     = 5.4p
.param l_emitter2  = 7.3p
.param l_choke2    = 25p
.param l_output    = 16p
.param c_stub_out  = 115f
cstub_in rfin vss {c_stub_in}
.ends yerdar_match
"""
MODEL = Path(__file__).resolve().parents[1]/"model"/"yerdar_lna.va"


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
    assert values["l_choke1"] == pytest.approx(59e-12)
    assert values["l_emitter2"] == pytest.approx(7.3e-12)
    assert values["c_stub_out"] == pytest.approx(115e-15)
    assert "fcap" not in values


@pytest.mark.parametrize("line", [".param l_inter     = 5.4p\n", ".param l_emitter2  = 7.3p\n"])
def test_match_missing_element(line):
    name = line.split()[1]
    with pytest.raises(ModelError, match=name):
        model.read_match(MATCH.replace(line, ""))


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


def block_entries(ports):
    return {(row, column): complex(row, column) for row in range(1, ports + 1)
            for column in range(1, ports + 1)}


def test_admittances_nine_ports(tmp_path):
    write_admittances(tmp_path/"y.txt", block_entries(9))
    matrix = model.read_admittances(tmp_path/"y.txt")
    assert matrix.shape == (9, 9)
    assert matrix[5, 8] == 6 + 9j
    assert np.allclose(model.stage_matrix(matrix, 2)[:, 0], [5 + 5j, 6 + 5j, 7 + 5j, 8 + 5j, 9 + 5j])


def test_admittances_truncated(tmp_path):
    path = tmp_path/"y.txt"
    write_admittances(path, block_entries(9))
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ModelError, match="1 of 81 entries missing"):
        model.read_admittances(path)


def test_admittances_from_eight_ports_refused(tmp_path):
    # the block run as it was before E2 became a pin
    write_admittances(tmp_path/"y.txt", block_entries(8))
    with pytest.raises(ModelError, match="17 of 81"):
        model.read_admittances(tmp_path/"y.txt")


def test_admittances_port_out_of_range(tmp_path):
    entries = block_entries(9)
    entries[(10, 1)] = 1
    write_admittances(tmp_path/"y.txt", entries)
    with pytest.raises(ModelError, match="unexpected line '1 10"):
        model.read_admittances(tmp_path/"y.txt")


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
    """Y over (b, e, c) of a pi network with a current source from c to e."""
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


def test_split_swapped_ports():
    y = hybrid_pi(0.06 - 0.02j)

    # over (c, e, b) the source runs from index 0 to 1, driven by index 2
    swapped = y[::-1, ::-1]
    _, transfer = model.split_transconductance(swapped, 0, 2, 1)
    assert transfer == pytest.approx(0.06 - 0.02j)
    _, reversed_sign = model.split_transconductance(swapped, 2, 0, 1)
    assert reversed_sign == pytest.approx(-(0.06 - 0.02j))


def test_split_needs_three_pins():
    with pytest.raises(ModelError, match="three pins"):
        model.split_transconductance(hybrid_pi(0.06), 2, 0, 0)


#------------------------------------------------------------------------------
# Stages
#------------------------------------------------------------------------------

GM1, GM2 = 0.0725 - 0.0188j, 0.0949 - 0.0184j
BIAS = {"idd_on": 0.022, "idd_off": 1e-6, "v_ib1": 0.9, "v_ib2": 0.9,
        "i_ib1": 1e-3, "i_ib2": 1.75e-3}


def block_matrix():
    """Nine-port block run of two hybrid-pi stages with their choke and output pins."""
    y = np.zeros((9, 9), dtype=complex)
    y[np.ix_([0, 1, 2], [0, 1, 2])] += hybrid_pi(GM1)
    y[np.ix_([4, 5, 6], [4, 5, 6])] += hybrid_pi(GM2)

    # vc1 and vc2 behind their feeds, rfo behind Cout, and a weak path
    # from one stage's supply to the other's
    for first, second, admittance in ((2, 3, 0.004 - 0.01j), (6, 7, 0.003 - 0.02j),
                                      (6, 8, 0.01 + 0.2j), (3, 7, 40e-6)):
        y[first, first] += admittance
        y[second, second] += admittance
        y[first, second] -= admittance
        y[second, first] -= admittance
    return y


def stage_from_card(values, prefix, size):
    return np.array([[values[f"{prefix}_g{row}{column}"] + 1j*values[f"{prefix}_b{row}{column}"]
                      for column in range(1, size + 1)] for row in range(1, size + 1)])


@pytest.mark.parametrize("prefix, stage, size, gm", [("s1", 1, 4, GM1), ("s2", 2, 5, GM2)])
def test_stage_rebuilt_from_card(prefix, stage, size, gm):
    y = block_matrix()
    values = model.model_parameters(model.read_match(MATCH), y, BIAS, {1: 0.1, 2: 0.2}, 0.7127)
    linear = stage_from_card(values, prefix, size)
    assert np.allclose(linear, linear.T)

    # the lagging source at f0 from c to e, driven by b - e, restores Y
    transfer = values[f"{prefix}_gm0"]/(1 + 2j*np.pi*model.F0*values[f"{prefix}_taum"])
    assert transfer == pytest.approx(gm)
    source = np.zeros((size, size), dtype=complex)
    source[2, 0], source[2, 1], source[1, 0], source[1, 1] = transfer, -transfer, -transfer, transfer
    assert np.allclose(linear + source, model.stage_matrix(y, stage))


#------------------------------------------------------------------------------
# Model source
#------------------------------------------------------------------------------

def test_card_covers_the_model():
    values = model.model_parameters(model.read_match(MATCH), block_matrix(), BIAS,
                                    {1: 0.1, 2: 0.2}, 0.7127)
    declared = model.declared_parameters(MODEL.read_text())
    assert {"l_emitter2", "s2_g55", "s2_b15", "s1_g44"} <= set(declared)
    assert "s1_g55" not in declared
    assert len([name for name in declared if name.startswith("s2_")]) == 53
    model.check_card(values, declared)


def test_card_missing_or_extra_parameter():
    values = model.model_parameters(model.read_match(MATCH), block_matrix(), BIAS,
                                    {1: 0.1, 2: 0.2}, 0.7127)
    declared = model.declared_parameters(MODEL.read_text())
    with pytest.raises(ModelError, match="s2_b55"):
        model.check_card({key: value for key, value in values.items() if key != "s2_b55"},
                         declared)
    with pytest.raises(ModelError, match="s2_g66"):
        model.check_card({**values, "s2_g66": 0.0}, declared)


def test_declared_parameters_known_source():
    source = """
module m(a);
parameter real alpha = 1p from (0:inf);
parameter real beta = 0, gamma = 2;
real delta;
endmodule
"""
    assert model.declared_parameters(source) == ["alpha", "beta", "gamma"]
    with pytest.raises(ModelError):
        model.declared_parameters("module m(a);\nendmodule\n")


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
