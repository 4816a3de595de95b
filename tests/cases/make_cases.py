#!/usr/bin/env python3
# =============================================================================
# make_cases.py  Generates the test case folders beside this script
# =============================================================================
# Run it again after a change; every file it writes is committed with it.

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F0_HZ = 76.5e9

# -----------------------------------------------------------------------------
# Writers
# -----------------------------------------------------------------------------


def fresh(name):
    folder = HERE / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    return folder


def write_s2p(path, freq_hz, s):
    lines = ["!2-port S-parameter file", "!Title: generated case",
             "# Hz S RI R 50",
             "!freq           ReS11          ImS11          ReS21          ImS21"
             "          ReS12          ImS12          ReS22          ImS22        "]
    for f, matrix in zip(freq_hz, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        row = f" {f:.6e}" + "".join(f"  {v.real: .6e}  {v.imag: .6e}" for v in values)
        lines.append(row + "  ")
    path.write_text("\n".join(lines) + "\n")


def write_wrdata(path, names, columns):
    lines = ["".join(f"{name:<24}" for name in names).rstrip()]
    for row in zip(*columns):
        lines.append("".join(f" {value: .15e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")

# -----------------------------------------------------------------------------
# S-parameter runs
# -----------------------------------------------------------------------------
# Every point has S21 = 4 and S11 = S22 = 0.1 unless listed. The matched
# points at 20 GHz (sp_fixed) and 60 GHz (sp_band_1) carry the low stability
# values: with S11 = S22 = 0 and x = |S12 S21|, K = (1 + x^2) / (2 x) and
# mu = mu' = 1 / x. x = 0.8 gives K = 1.025 and mu = 1.25, x = 0.6 gives
# K = 1.13333 and mu = 1.66667.

FIXED_GHZ = [0.1, 1, 10, 20, 40, 60, 75, 75.99, 76, 76.4, 76.6, 77, 77.01,
             80, 100, 120, 150]
BAND_GHZ = [50, 55, 60, 65, 70, 75]

# in band (S21 dB, S11 dB, S22 dB): s21_min 10, s21_mid 12, s11_max -12, s22_max -14
IN_BAND = {76.0: (12, -15, -20), 76.4: (11, -12, -25), 76.6: (13, -20, -14),
           77.0: (10, -18, -22)}
# just outside the band: lower S21 and poorer match, so an edge error shows
OUTSIDE = {75.99: (2, -6, -6), 77.01: (3, -6, -6)}


def amplitude(decibels):
    return 10 ** (decibels / 20)


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def sparam_set(freq_ghz, low_ghz, low_x):
    s = []
    for f in freq_ghz:
        phase = np.exp(-1j * np.deg2rad(2.0 * f))
        if f == low_ghz:
            s.append(two_port(0, 4 * phase, low_x / 4 * phase, 0))
        elif f in IN_BAND or f in OUTSIDE:
            s21_db, s11_db, s22_db = IN_BAND.get(f) or OUTSIDE[f]
            s.append(two_port(amplitude(s11_db) * phase, amplitude(s21_db) * phase,
                              0.01 * phase, amplitude(s22_db) * np.conj(phase)))
        else:
            s.append(two_port(0.1 * phase, 4 * phase, 0.01 * phase, 0.1 * np.conj(phase)))
    return np.array(freq_ghz) * 1e9, np.array(s)


def make_sparam_cases():
    low_fixed = fresh("sparam_kmin_fixed")
    write_s2p(low_fixed / "sp_fixed.s2p", *sparam_set(FIXED_GHZ, 20, 0.8))
    write_s2p(low_fixed / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))

    low_band = fresh("sparam_kmin_band")
    write_s2p(low_band / "sp_fixed.s2p", *sparam_set(FIXED_GHZ, 20, 0.6))
    write_s2p(low_band / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))
    write_s2p(low_band / "sp_band_2.s2p", *sparam_set(BAND_GHZ, 60, 0.8))

    no_band = fresh("sparam_no_band")
    write_s2p(no_band / "sp_fixed.s2p", *sparam_set(FIXED_GHZ, 20, 0.8))

    no_fixed = fresh("sparam_no_fixed")
    write_s2p(no_fixed / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))

    band_gap = fresh("sparam_band_gap")
    write_s2p(band_gap / "sp_fixed.s2p", *sparam_set(FIXED_GHZ, 20, 0.8))
    write_s2p(band_gap / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))
    write_s2p(band_gap / "sp_band_3.s2p", *sparam_set(BAND_GHZ, 60, 0.6))

    # cut at a row boundary, so the sweep ends at 100 GHz
    short = fresh("sparam_short")
    freq, s = sparam_set(FIXED_GHZ, 20, 0.8)
    keep = freq <= 100e9
    write_s2p(short / "sp_fixed.s2p", freq[keep], s[keep])
    write_s2p(short / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))

    # only two points in 76 to 77 GHz
    sparse = fresh("sparam_sparse")
    thin = [f for f in FIXED_GHZ if f not in (76.4, 76.6)]
    write_s2p(sparse / "sp_fixed.s2p", *sparam_set(thin, 20, 0.8))
    write_s2p(sparse / "sp_band_1.s2p", *sparam_set(BAND_GHZ, 60, 0.6))

# -----------------------------------------------------------------------------
# S21 peak
# -----------------------------------------------------------------------------
# Each parameter is a resonance G / (1 + jQ (f/f0 - f0/f)), so |S| is largest
# exactly at f0. S21 peaks at 31.1 GHz, a point of sp_fixed below the band
# file, or at 78.35 GHz, a point of the band file between two of sp_fixed.
# S11, S12 and S22 peak elsewhere, so reading the wrong parameter shows.

PEAK_FIXED_GHZ = np.round(np.concatenate([np.arange(0.1, 150.2, 1.0), [76.0, 76.5, 77.0]]), 2)
PEAK_BAND_GHZ = np.round(np.arange(70.05, 90.0, 0.1), 2)


def resonance(freq_ghz, gain, center_ghz, quality=3.0):
    ratio = freq_ghz / center_ghz
    return gain / (1 + 1j * quality * (ratio - 1 / ratio))


def peaked_set(freq_ghz, s21_ghz):
    freq_ghz = np.sort(freq_ghz)
    phase = np.exp(-1j * np.deg2rad(2.0 * freq_ghz))
    s = np.zeros((len(freq_ghz), 2, 2), dtype=complex)
    s[:, 0, 0] = resonance(freq_ghz, 0.5, 10.1)
    s[:, 1, 0] = resonance(freq_ghz, 5.0, s21_ghz) * phase
    s[:, 0, 1] = resonance(freq_ghz, 0.02, 120.1) * phase
    s[:, 1, 1] = resonance(freq_ghz, 0.4, 140.1)
    return freq_ghz * 1e9, s


def make_peak_cases():
    for name, s21_ghz in [("sparam_peak_fixed", 31.1), ("sparam_peak_band", 78.35)]:
        folder = fresh(name)
        write_s2p(folder / "sp_fixed.s2p", *peaked_set(PEAK_FIXED_GHZ, s21_ghz))
        write_s2p(folder / "sp_band_1.s2p", *peaked_set(PEAK_BAND_GHZ, s21_ghz))

# -----------------------------------------------------------------------------
# Compression runs
# -----------------------------------------------------------------------------
# Gain is 12 dB up to -20 dBm and then falls 0.5 dB per dB, so the gain is
# exactly piecewise linear in dB: IP1dB = -18 dBm, OP1dB = -7 dBm. Files are
# numbered out of power order, and time steps are uneven as in a transient.

SWEEP_DBM = [-17, -30, -20, -15, -26, -19, -22]
NODES_DBM = [-18.5, -30, -16, -25, -13, -20]
COLUMNS = ("time", "v(src)", "v(rfout)", "v(xlna.c1)", "v(xlna.e1)", "v(xlna.xcore.b1)",
           "v(xlna.c2)", "v(xlna.xcore.b2)", "ic1", "ic2")


def gain_db(pin_dbm):
    return 12 - 0.5 * max(0, pin_dbm + 20)


# Each stage's voltage gain and bias move with the drive d above -20 dBm, by
# the laws of node_waveforms. Vce is least exactly at sample NODE_LEAST.
NODE_LEAST = 7


def stage_laws(pin_dbm):
    drive = max(0, pin_dbm + 20)
    return {"vb1": 0.90 - 0.002 * drive, "vb2": 0.88 + 0.004 * drive,
            "ic1": 6e-3 * (1 + 0.01 * drive), "ic2": 14e-3 * (1 - 0.02 * drive),
            "gain1_db": 8 - 0.2 * drive, "gain2_db": 10 - 0.5 * drive}


def node_waveforms(phase, source, pin_dbm):
    law = stage_laws(pin_dbm)
    least = phase - phase[NODE_LEAST]
    base1 = 0.5 * source
    collector1 = base1 * 10 ** (law["gain1_db"] / 20)
    base2 = 0.6 * collector1
    collector2 = base2 * 10 ** (law["gain2_db"] / 20)
    return {
        "v(xlna.xcore.b1)": law["vb1"] + base1 * np.cos(phase + 0.2) + 0.002 * np.cos(2 * phase),
        "v(xlna.e1)": 0.01 + 0.02 * base1 * np.cos(least),
        "v(xlna.c1)": 1.25 - collector1 * np.cos(least),
        "v(xlna.xcore.b2)": law["vb2"] + base2 * np.cos(phase + 1.0),
        "v(xlna.c2)": 1.20 - collector2 * np.cos(least),
        "ic1": law["ic1"] + 1e-3 * np.cos(phase) + 0.5e-3 * np.cos(2 * phase),
        "ic2": law["ic2"] + 3e-3 * np.cos(phase - 0.5),
    }


def waveforms(pin_dbm, gain, seed):
    period = 1 / F0_HZ
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, 120)
    time = 5e-9 + np.concatenate([[0], np.cumsum(steps)]) * 3 * period / steps.sum()
    phase = 2 * np.pi * F0_HZ * time

    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    output = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + gain) / 10))
    v_src = source * np.cos(phase)
    v_out = (0.01 + output * np.cos(phase + 2.1) + 0.1 * output * np.cos(2 * phase + 0.4)
             + 0.05 * output * np.sin(3 * phase))
    columns = {"time": time, "v(src)": v_src, "v(rfout)": v_out}
    columns.update(node_waveforms(phase, source, pin_dbm))
    return columns


def write_sweep(folder, sweep, gain=gain_db, names=COLUMNS):
    for index, pin in enumerate(sweep):
        columns = waveforms(pin, gain(pin), seed=index)
        write_wrdata(folder / f"compression_{index:02d}.dat", names,
                     [columns[name] for name in names])


def make_compression_cases():
    write_sweep(fresh("compression_good"), SWEEP_DBM)
    write_sweep(fresh("compression_three"), SWEEP_DBM[:3])
    write_sweep(fresh("compression_flat"), SWEEP_DBM, gain=lambda pin: 12.0)
    write_sweep(fresh("compression_swapped"), SWEEP_DBM,
                names=("time", "v(rfout)", "v(src)") + COLUMNS[3:])
    write_sweep(fresh("compression_nodes"), NODES_DBM)
    write_sweep(fresh("compression_no_nodes"), SWEEP_DBM, names=COLUMNS[:3])

    missing = fresh("compression_missing")
    write_sweep(missing, SWEEP_DBM)
    (missing / "compression_03.dat").unlink()

    garbled = fresh("compression_garbled")
    write_sweep(garbled, SWEEP_DBM)
    path = garbled / "compression_02.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")

# -----------------------------------------------------------------------------
# Device noise
# -----------------------------------------------------------------------------
# Noise factors from F = Fmin + Rn / Gs |Ys - Yopt|^2 at six source impedances.

DEVICES = {1: (2.5, 20.0, 30 + 40j), 2: (3.5, 35.0, 45 - 10j)}
SOURCES = [50, 25, 100, 50 + 50j, 50 - 50j, 20 + 30j]


def device_rows(stages):
    rows = ["stage zs_re zs_im nf_db"]
    for stage in stages:
        nfmin_db, rn, zopt = DEVICES[stage]
        for zs in SOURCES:
            ys = 1 / zs
            factor = 10 ** (nfmin_db / 10) + rn / ys.real * abs(ys - 1 / zopt) ** 2
            rows.append(f"{stage} {zs.real:.6f} {zs.imag:.6f} {10 * np.log10(factor):.12f}")
    return "\n".join(rows) + "\n"


def make_device_cases():
    (fresh("device_good") / "device_noise.txt").write_text(device_rows([1, 2]))
    (fresh("device_one_stage") / "device_noise.txt").write_text(device_rows([1]))

# -----------------------------------------------------------------------------
# Budget corners
# -----------------------------------------------------------------------------

WORKED = """\
# worked example: 8.5 and 7.5 dB gain, 3.0 and 4.5 dB NF, 27 C
temp_c    = 27
ptat      = 1.0
nfmin1_db = 3.0
gass1_db  = 8.5
ft1_ghz   = 250
nfmin2_db = 4.5
gass2_db  = 7.5
ft2_ghz   = 250
"""


def make_budget_cases():
    folder = fresh("budget")
    (folder / "tt.txt").write_text(WORKED)
    (folder / "garbled.txt").write_text(WORKED.replace("gass1_db  = 8.5", "gass1_db: 8.5"))
    (folder / "missing.txt").write_text(WORKED.replace("ft2_ghz   = 250\n", ""))

# -----------------------------------------------------------------------------
# Touchstone sample in the layout ngspice's wrs2p writes
# -----------------------------------------------------------------------------

NGSPICE_SAMPLE = (
    "!2-port S-parameter file\n"
    "!Title: test sp\n"
    "!Generated by ngspice at Tue Dec 22 07:30:51  2026\n"
    "# Hz S RI R 50\n"
    "!freq           ReS11          ImS11          ReS21          ImS21          ReS12"
    "          ImS12          ReS22          ImS22        \n"
    " 1.000000e+09   1.301265e-01  -1.709801e-02   8.692826e-01  -1.567317e-02"
    "   8.692826e-01  -1.567317e-02   1.301757e-01  -1.436708e-02  \n"
    " 3.825000e+10  -1.753196e-01  -4.433486e-01   5.892904e-01  -4.064028e-01"
    "   5.892904e-01  -4.064028e-01  -1.264838e-01  -3.725359e-01  \n"
)


def make_touchstone_cases():
    (fresh("touchstone") / "ngspice_sample.s2p").write_text(NGSPICE_SAMPLE)


if __name__ == "__main__":
    make_sparam_cases()
    make_peak_cases()
    make_compression_cases()
    make_device_cases()
    make_budget_cases()
    make_touchstone_cases()
