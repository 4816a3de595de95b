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


def write_admittances(path, entries, frequencies=(76.5e9,)):
    lines = ["frequency column row re im"]
    for frequency in frequencies:
        lines += [f"{frequency:g} {c} {r} {v.real} {v.imag}" for (r, c), v in entries.items()]
    path.write_text("\n".join(lines) + "\n")


def test_admittances_placed_by_row_and_column(tmp_path):
    entries = {(1, 1): 1 + 2j, (1, 2): 3 + 4j, (2, 1): 5 + 6j, (2, 2): 7 + 8j}
    write_admittances(tmp_path/"y.txt", entries, (82e9, 71e9))
    frequencies, matrices = model.read_admittances(tmp_path/"y.txt", ports=2)
    assert list(frequencies) == [71e9, 82e9]
    assert matrices[1, 0, 1] == 3 + 4j
    assert matrices[1, 1, 0] == 5 + 6j


def test_admittances_missing_entry(tmp_path):
    write_admittances(tmp_path/"y.txt", {(1, 1): 1, (1, 2): 1, (2, 1): 1})
    with pytest.raises(ModelError, match="missing"):
        model.read_admittances(tmp_path/"y.txt", ports=2)


def test_admittances_twice(tmp_path):
    path = tmp_path/"y.txt"
    path.write_text("frequency column row re im\n"
                    "7.65E+10 1 1 1 0\n7.65E+10 1 1 2 0\n7.65E+10 1 2 0 0\n"
                    "7.65E+10 2 1 0 0\n7.65E+10 2 2 0 0\n")
    with pytest.raises(ModelError, match="twice"):
        model.read_admittances(path, ports=2)


def test_admittances_garbled(tmp_path):
    path = tmp_path/"y.txt"
    path.write_text("frequency column row re im\n"
                    "7.65E+10 1 1 1 0\n7.65E+10 1 2 x 0\n7.65E+10 2 1 0 0\n7.65E+10 2 2 0 0\n")
    with pytest.raises(ModelError, match=":3:"):
        model.read_admittances(path, ports=2)


def test_admittances_old_header_refused(tmp_path):
    path = tmp_path/"y.txt"
    path.write_text("column row re im\n1 1 1 0\n1 2 0 0\n2 1 0 0\n2 2 0 0\n")
    with pytest.raises(ModelError, match="first line"):
        model.read_admittances(path, ports=2)


def block_entries(ports):
    return {(row, column): complex(row, column) for row in range(1, ports + 1)
            for column in range(1, ports + 1)}


def test_admittances_nine_ports(tmp_path):
    write_admittances(tmp_path/"y.txt", block_entries(9), model.BAND)
    frequencies, matrices = model.read_admittances(tmp_path/"y.txt")
    assert matrices.shape == (3, 9, 9)
    matrix = model.at_frequency(frequencies, matrices)
    assert matrix[5, 8] == 6 + 9j
    assert np.allclose(model.stage_matrix(matrix, 2)[:, 0], [5 + 5j, 6 + 5j, 7 + 5j, 8 + 5j, 9 + 5j])
    assert model.stage_matrix(matrices, 1).shape == (3, 4, 4)


def test_admittances_truncated(tmp_path):
    path = tmp_path/"y.txt"
    write_admittances(path, block_entries(9), model.BAND)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ModelError, match="1 of 81 entries at 8.2e"):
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
    with pytest.raises(ModelError, match="unexpected line '7.65e"):
        model.read_admittances(tmp_path/"y.txt")


def test_admittances_without_f0(tmp_path):
    write_admittances(tmp_path/"y.txt", block_entries(9), (71e9, 82e9))
    frequencies, matrices = model.read_admittances(tmp_path/"y.txt")
    with pytest.raises(ModelError, match="7.65e"):
        model.at_frequency(frequencies, matrices)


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


def lagging(gm, frequency):
    """A transconductance that equals gm at f0 and lags by one pole."""
    gm0, taum = model.lagging_transconductance(gm)
    return gm0/(1 + 2j*np.pi*frequency*taum), taum


def law_matrix(size, seed, taum, frequency):
    """A reciprocal matrix that follows the model's law exactly."""
    generator = np.random.default_rng(seed)
    g, b, a = (generator.normal(0, 0.01, (size, size)) for _ in range(3))
    g, b, a = g + g.T, b + b.T, a + a.T
    return (g, b, a), model.admittance_law(frequency, g, b, a, taum)


def block_matrices(frequencies=model.BAND):
    """Nine-port block runs of two stages that follow the law, with a weak path
    from one stage's supply to the other's."""
    frequencies = np.asarray(frequencies)
    y = np.zeros((len(frequencies), 9, 9), dtype=complex)
    laws = {}
    for stage, index, gm, seed in ((1, [0, 1, 2, 3], GM1, 1), (2, [4, 5, 6, 7, 8], GM2, 2)):
        transfer, taum = lagging(gm, frequencies)
        laws[stage], block = law_matrix(len(index), seed, taum, frequencies)
        block[:, 2, 0] += transfer
        block[:, 2, 1] -= transfer
        block[:, 1, 0] -= transfer
        block[:, 1, 1] += transfer
        y[np.ix_(range(len(frequencies)), index, index)] = block
    y[:, 3, 7] = y[:, 7, 3] = -40e-6
    return y, laws


@pytest.mark.parametrize("prefix, stage, size, gm", [("s1", 1, 4, GM1), ("s2", 2, 5, GM2)])
def test_stage_rebuilt_from_card(prefix, stage, size, gm):
    y, laws = block_matrices()
    values = model.model_parameters(model.read_match(MATCH), np.array(model.BAND), y, BIAS,
                                    {1: 0.1, 2: 0.2}, 0.7127)
    for letter, expected in zip("gba", laws[stage]):
        fitted = np.array([[values[f"{prefix}_{letter}{row}{column}"]
                            for column in range(1, size + 1)] for row in range(1, size + 1)])
        assert np.allclose(fitted, expected, atol=1e-9)

    # the lagging source at f0 from c to e, driven by b - e
    transfer = values[f"{prefix}_gm0"]/(1 + 2j*np.pi*model.F0*values[f"{prefix}_taum"])
    assert transfer == pytest.approx(gm)
    assert values[f"{prefix}_vsat"] == pytest.approx(0.1*stage/0.7127)


def test_law_known_entry():
    # a series RC from a pin to ground: y = jwC / (1 + jwRC), which is
    # 1/R - (1/R) / (1 + jw tau) with tau = RC
    resistance, capacitance = 40.0, 50e-15
    tau = resistance*capacitance
    frequencies = np.array(model.BAND)
    y = 2j*np.pi*frequencies*capacitance/(1 + 2j*np.pi*frequencies*tau)
    g, b, a = model.fit_law(frequencies, y.reshape(-1, 1, 1), tau)
    assert g[0, 0] == pytest.approx(1/resistance)
    assert a[0, 0] == pytest.approx(-1/resistance)
    assert b[0, 0] == pytest.approx(0, abs=1e-12)


def test_law_needs_two_frequencies():
    with pytest.raises(ModelError, match="two frequencies"):
        model.fit_law([76.5e9], np.ones((1, 2, 2)), 1e-12)
    with pytest.raises(ModelError, match="not positive"):
        model.fit_law(model.BAND, np.ones((3, 2, 2)), -1e-12)


#------------------------------------------------------------------------------
# Model source
#------------------------------------------------------------------------------

def card_values():
    return model.model_parameters(model.read_match(MATCH), np.array(model.BAND),
                                  block_matrices()[0], BIAS, {1: 0.1, 2: 0.2}, 0.7127)


def test_card_covers_the_model():
    values = card_values()
    declared = model.declared_parameters(MODEL.read_text())
    assert {"l_emitter2", "s2_g55", "s2_b15", "s2_a51", "s1_g44", "s1_a44"} <= set(declared)
    assert "s1_g55" not in declared and "s1_a55" not in declared
    assert len([name for name in declared if name.startswith("s2_")]) == 78
    model.check_card(values, declared)


def test_card_missing_or_extra_parameter():
    values = card_values()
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


def test_compression_peak_of_tanh_on_4_db_steps():
    vsat = 0.3
    peaks = vsat*np.concatenate([[0.01], 0.2*10**(np.arange(8)*4/20)])
    gains = 6 + np.array([20*np.log10(model.tanh_gain(peak/vsat)) for peak in peaks])
    fitted = model.compression_peak(peaks, gains)/model.tanh_compression_peak()
    assert fitted == pytest.approx(vsat, rel=5e-3)


def test_compression_peak_after_expansion():
    peaks = np.array([0.01, 0.02, 0.04, 0.08, 0.16])

    # still 0.3 dB up at 0.08, so a straight line to 2 dB down at 0.16
    gains = np.array([6.0, 6.5, 6.2, 6.3, 4.0])
    assert model.compression_peak(peaks, gains) == pytest.approx(0.08*2**(1.3/2.3), rel=1e-9)

    # 0.2 dB down at 0.08, so a power law to 2 dB down at 0.16
    gains = np.array([6.0, 6.5, 7.5, 5.8, 4.0])
    assert model.compression_peak(peaks, gains) == pytest.approx(0.08*2**(np.log(5)/np.log(10)),
                                                                 rel=1e-9)


def test_compression_peak_never_reached():
    peaks = np.geomspace(0.01, 0.1, 20)
    with pytest.raises(ModelError, match="never"):
        model.compression_peak(peaks, np.full(20, 6.0))


def test_compression_peak_not_rising():
    peaks = np.geomspace(0.01, 1.0, 20)[::-1]
    with pytest.raises(ModelError, match="rise"):
        model.compression_peak(peaks, np.linspace(6, 0, 20))


def tanh_steps(vsat, gain, drives):
    """Power steps of an LNA whose stages are tanh, as wrdata writes them."""
    f0 = model.F0
    time = 400e-12 + np.arange(8*64 + 1)/(64*f0)
    steps = []
    for drive in drives:
        rfi = drive*np.sin(2*np.pi*f0*time)
        e1 = 0.1*rfi
        c1 = -gain*vsat[0]*np.tanh((rfi - e1)/vsat[0])
        i2 = -1.5*rfi
        e2 = -0.2*i2
        c2 = -gain*vsat[1]*np.tanh((i2 - e2)/vsat[1])
        columns = {"time": time, "v(src)": 2*rfi, "v(rfout)": 0.5*c2, "v(xlna.rfi)": rfi,
                   "v(xlna.e1)": e1, "v(xlna.c1)": c1, "v(xlna.i2)": i2, "v(xlna.e2)": e2,
                   "v(xlna.c2)": c2}
        steps.append(columns)
    return steps


def write_step(path, columns):
    data = np.column_stack([columns[name] for name in model.STEP_HEADER])
    np.savetxt(path, data, header=" ".join(model.STEP_HEADER), comments="")


def test_stages_recovered_from_steps(tmp_path):
    vsat = (0.25, 0.4)
    drives = np.concatenate([[0.001], 0.02*10**(np.arange(10)*3/20)])
    for index, columns in enumerate(tanh_steps(vsat, 3.0, drives)):
        write_step(tmp_path/f"stage_{index}.dat", columns)
    steps = [model.read_step(tmp_path/f"stage_{index}.dat") for index in range(len(drives))]
    for stage, expected in ((1, vsat[0]), (2, vsat[1])):
        peaks, gains = model.stage_curve(steps, stage)
        assert gains[0] == pytest.approx(20*np.log10(3.0), abs=0.01)
        fitted = model.compression_peak(peaks, gains)/model.tanh_compression_peak()
        assert fitted == pytest.approx(expected, rel=0.01)


def test_step_failed_or_garbled(tmp_path):
    path = tmp_path/"stage_3.dat"
    path.write_text("run 3 failed\n")
    with pytest.raises(ModelError, match="first line"):
        model.read_step(path)
    write_step(path, tanh_steps((0.2, 0.3), 3.0, [0.01])[0])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " nan ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=":41:"):
        model.read_step(path)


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


#------------------------------------------------------------------------------
# Model against transistors
#------------------------------------------------------------------------------

def write_band(path, frequencies, s21, s11=-15.0):
    lines = ["frequency s21_db s11_db"] + [f"{f:.6g} {g:.6f} {s11}" for f, g in zip(frequencies, s21)]
    path.write_text("\n".join(lines) + "\n")


def test_band_error_known(tmp_path):
    frequencies = np.arange(71e9, 82.1e9, 0.5e9)
    lna = 13 - 0.1*(frequencies/1e9 - 76.5)
    fitted = lna.copy()
    fitted[frequencies == 80e9] -= 0.7
    fitted[frequencies == 72e9] += 0.3
    write_band(tmp_path/"lna.txt", frequencies, lna)
    write_band(tmp_path/"model.txt", frequencies, fitted)
    transistors = model.read_band(tmp_path/"lna.txt")
    behavioural = model.read_band(tmp_path/"model.txt")
    assert model.band_error(transistors[:2], behavioural[:2]) == pytest.approx(0.7)
    assert model.at_point(behavioural[0], behavioural[1]) == pytest.approx(13.0)


def test_band_error_outside_span_ignored():
    frequencies = np.arange(70e9, 83.1e9, 0.5e9)
    lna = np.full(len(frequencies), 13.0)
    fitted = lna + np.where(frequencies < 71e9, 5.0, 0.2)
    assert model.band_error((frequencies, lna), (frequencies, fitted)) == pytest.approx(0.2)


def test_band_error_refuses_short_or_other_grid():
    frequencies = np.arange(71e9, 80.1e9, 0.5e9)
    flat = np.full(len(frequencies), 13.0)
    with pytest.raises(ModelError, match="cover"):
        model.band_error((frequencies, flat), (frequencies, flat))
    wide = np.arange(71e9, 82.1e9, 0.5e9)
    with pytest.raises(ModelError, match="grids"):
        model.band_error((wide, np.zeros(len(wide))), (wide[::2], np.zeros(len(wide[::2]))))


def test_band_garbled(tmp_path):
    path = tmp_path/"band.txt"
    path.write_text("frequency s21_db s11_db\n7.1E+10 13.1 -15\n7.15E+10 nan -15\n")
    with pytest.raises(ModelError, match=":3:"):
        model.read_band(path)
    path.write_text("s21_db 13.1\ns11_db -15\n")
    with pytest.raises(ModelError, match="first line"):
        model.read_band(path)


def write_check(path, gain_db, emf=0.05):
    time = 400e-12 + np.arange(8*64 + 1)/(64*model.F0)
    source = emf*np.sin(2*np.pi*model.F0*time)
    output = 0.5*emf*10**(gain_db/20)*np.sin(2*np.pi*model.F0*time + 1.0)
    data = np.column_stack([time, source, output])
    np.savetxt(path, data, header="time v(src) v(rfout)", comments="")


def test_check_gain_is_s21(tmp_path):
    # a matched LNA of 12 dB: half the EMF at the input, times 12 dB at the load
    write_check(tmp_path/"check_0.dat", 12.0)
    assert model.check_gain(tmp_path/"check_0.dat") == pytest.approx(12.0, abs=1e-6)


def test_compression_between_two_runs(tmp_path):
    write_check(tmp_path/"check_0.dat", 12.0, emf=0.01)
    write_check(tmp_path/"check_1.dat", 11.1, emf=0.3)
    assert model.compression_at(tmp_path/"check_0.dat", tmp_path/"check_1.dat") == pytest.approx(0.9)
    assert model.compression_at(tmp_path/"check_1.dat", tmp_path/"check_0.dat") == pytest.approx(-0.9)


def test_compression_check_failed_run(tmp_path):
    write_check(tmp_path/"check_0.dat", 12.0)
    (tmp_path/"check_1.dat").write_text("run 1 failed\n")
    with pytest.raises(ModelError, match="check_1"):
        model.compression_at(tmp_path/"check_0.dat", tmp_path/"check_1.dat")


def test_tone_sweep_reads_each_power(tmp_path):
    powers = np.array([-30.0, -20.0, -10.0, 0.0])
    time = np.arange(8*64 + 1)/(64*model.F0)
    for index, power in enumerate(powers):
        emf = np.sqrt(8*50*1e-3*10**(power/10))
        columns = [time, emf*np.sin(2*np.pi*model.F0*time), emf*np.sin(2*np.pi*model.F0*time)]
        np.savetxt(tmp_path/f"tone_{index:02d}.dat", np.column_stack(columns),
                   header="time v(src) v(rfout)", comments="")
    pin, pout = model.tone_sweep(tmp_path, model.F0, powers)
    # the whole EMF across 50 ohm is 6 dB above the available power
    assert np.allclose(pout - pin, 6.0206, atol=1e-3)
    (tmp_path/"tone_02.dat").write_text("run 2 failed\n")
    with pytest.raises(ModelError):
        model.tone_sweep(tmp_path, model.F0, powers)


def test_compressed_only_past_1_db():
    assert not model.compressed([6.0, 6.4, 5.5, 5.01])
    assert model.compressed([6.0, 6.4, 5.5, 4.99])
    assert not model.compressed([6.0])
