# =============================================================================
# model.py  Parameters of the behavioural model from block runs
# =============================================================================

import re
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq

from yerdar import spice_params
from yerdar.compression import fundamental

# The match cell's Q, written into its loss formulas as 15
QUALITY = 15
F0      = 76.5e9

MATCH_ELEMENTS = ("c_stub_in", "l_input", "l_emitter", "l_choke1", "l_inter",
                  "l_emitter2", "l_choke2", "l_output", "c_stub_out")
STAGE_PORTS    = {1: (1, 2, 3, 4), 2: (5, 6, 7, 8, 9)}
PORTS          = sum(len(pins) for pins in STAGE_PORTS.values())
BIAS_NAMES     = ("idd_on", "idd_off", "v_ib1", "v_ib2", "ic1", "ic2")

# Set in the module or by the sweeps, never by the card
UNCARDED       = ("fq", "fcap", "ven_width")


class ModelError(Exception):
    pass


#------------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with its scale suffix, such as 54p or 1.5meg."""
    try:
        return spice_params.spice_number(text)
    except spice_params.SpiceError as failure:
        raise ModelError(str(failure)) from None


def read_match(netlist):
    """Element values of the yerdar_match subcircuit in a netlist's text."""
    body = re.search(r"^\.subckt\s+yerdar_match\b(.*?)^\.ends", netlist,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ModelError("the netlist holds no yerdar_match subcircuit")

    values = {}
    for line in body.group(1).splitlines():
        found = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if found and found.group(1).lower() in MATCH_ELEMENTS:
            values[found.group(1).lower()] = spice_number(found.group(2))

    missing = [name for name in MATCH_ELEMENTS if name not in values]
    if missing:
        raise ModelError(f"yerdar_match lacks {', '.join(missing)}")
    if any(value <= 0 for value in values.values()):
        raise ModelError("yerdar_match holds an element value that is not positive")
    return values


def read_pairs(path, names):
    """Lines of 'name value', each name once and every value finite."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            if len(tokens) != 2 or tokens[0] not in names or tokens[0] in values:
                raise ValueError
            values[tokens[0]] = float(tokens[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'") from None
        if not np.isfinite(values[tokens[0]]):
            raise ModelError(f"{path}:{number}: non-finite value")

    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def read_admittances(path, ports=PORTS):
    """The block run's Y-matrix, from lines of 'column row re im'."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["column", "row", "re", "im"]:
        raise ModelError(f"{path}: first line must be 'column row re im'")

    matrix = np.full((ports, ports), np.nan, dtype=complex)
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        try:
            if len(tokens) != 4:
                raise ValueError
            column, row = int(tokens[0]), int(tokens[1])
            value = complex(float(tokens[2]), float(tokens[3]))
            if not (1 <= column <= ports and 1 <= row <= ports):
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'") from None
        if not np.isnan(matrix[row - 1, column - 1]):
            raise ModelError(f"{path}:{number}: Y({row}, {column}) given twice")
        matrix[row - 1, column - 1] = value

    if not np.all(np.isfinite(matrix)):
        raise ModelError(f"{path}: {np.count_nonzero(~np.isfinite(matrix))} of "
                         f"{ports * ports} entries missing or non-finite")
    return matrix


def stage_matrix(matrix, stage):
    index = [port - 1 for port in STAGE_PORTS[stage]]
    return matrix[np.ix_(index, index)]


#------------------------------------------------------------------------------
# Transconductance
#------------------------------------------------------------------------------

def split_transconductance(y, output, control, common):
    """Y less a current source from output to common driven by control - common.

    Its value is the part of Y(output, control) that Y(control, output) lacks,
    so the remainder is nearly reciprocal. Indices count from 0.
    """
    y = np.array(y, dtype=complex)
    if len({output, control, common}) != 3:
        raise ModelError("output, control and common must be three pins")
    transfer = y[output, control] - y[control, output]

    linear = y.copy()
    linear[output, control] -= transfer
    linear[output, common] += transfer
    linear[common, control] += transfer
    linear[common, common] -= transfer
    return linear, transfer


#------------------------------------------------------------------------------
# Compression
#------------------------------------------------------------------------------

def tanh_gain(x):
    """Fundamental gain of tanh for a sine of peak x, against its slope at 0."""
    if x <= 0:
        return 1.0
    integral, _ = quad(lambda theta: np.tanh(x*np.sin(theta))*np.sin(theta), 0, np.pi)
    return 2*integral/(np.pi*x)


def tanh_compression_peak():
    """Peak, in units of vsat, at which tanh's fundamental is 1 dB down."""
    return brentq(lambda x: tanh_gain(x) - 10**(-1/20), 0.1, 3.0)


def gain_curve(time, vin, vout, f0, start, periods=2):
    """Input peak and gain of consecutive windows of whole periods from start."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time must rise through the waveform")
    period = 1/f0
    step = np.median(np.diff(time))
    peaks, gains = [], []
    begin = start

    # each window takes one sample more than its span, since the grid need
    # not meet the window's edges
    while begin + periods*period + step <= time[-1]:
        window = (time >= begin) & (time <= begin + periods*period + step)
        amplitude_in = fundamental(time[window], vin[window], f0)
        amplitude_out = fundamental(time[window], vout[window], f0)
        if amplitude_in <= 0 or amplitude_out <= 0:
            raise ModelError("a window holds no tone")
        peaks.append(amplitude_in)
        gains.append(20*np.log10(amplitude_out/amplitude_in))
        begin += periods*period
    if len(peaks) < 6:
        raise ModelError(f"{len(peaks)} windows, at least 6 are needed")
    return np.array(peaks), np.array(gains)


def compression_peak(peaks, gains, reference=3):
    """Input peak at which the gain is 1 dB below its first windows' mean."""
    peaks = np.asarray(peaks, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if np.any(np.diff(peaks) <= 0):
        raise ModelError("the input peak does not rise through the ramp")
    small = gains[:reference].mean()
    below = np.nonzero(gains <= small - 1)[0]
    if len(below) == 0:
        raise ModelError(f"the gain never falls 1 dB, least {gains.min() - small:.2f} dB")

    last = below[0]
    if last < reference:
        raise ModelError("the gain is 1 dB down within the reference windows")
    low, high = last - 1, last
    fraction = (small - 1 - gains[low])/(gains[high] - gains[low])
    return float(np.exp(np.log(peaks[low]) + fraction*np.log(peaks[high]/peaks[low])))


#------------------------------------------------------------------------------
# Model card
#------------------------------------------------------------------------------

def loss_resistance(inductance, frequency=F0):
    return 2*np.pi*frequency*inductance/QUALITY


def lagging_transconductance(transfer, f0=F0):
    """gm0 and taum of gm0 / (1 + j w taum), equal to transfer at f0."""
    if transfer.real <= 0 or transfer.imag >= 0:
        raise ModelError(f"transconductance {transfer:.4g} S does not lag, so one pole "
                         "cannot meet it")
    taum = -transfer.imag/(transfer.real*2*np.pi*f0)
    return transfer.real + transfer.imag**2/transfer.real, taum


def stage_parameters(prefix, linear, transfer, vsat):
    values = {}
    for row in range(len(linear)):
        for column in range(len(linear)):
            values[f"{prefix}_g{row + 1}{column + 1}"] = linear[row, column].real
            values[f"{prefix}_b{row + 1}{column + 1}"] = linear[row, column].imag
    values[f"{prefix}_gm0"], values[f"{prefix}_taum"] = lagging_transconductance(transfer)
    values[f"{prefix}_vsat"] = vsat
    return values


def model_parameters(match, admittances, bias, peaks, vsat_unit):
    """Every parameter of yerdar_lna, from the block runs' results."""
    values = dict(match)
    values["quality"] = QUALITY
    values["f0"] = F0

    # stage 1 over (rfi, e1, c1, vc1): c1 from e1, driven by rfi - e1
    linear, transfer = split_transconductance(stage_matrix(admittances, 1), 2, 0, 1)
    values.update(stage_parameters("s1", linear, transfer, peaks[1]/vsat_unit))

    # stage 2 over (i2, e2, c2, vc2, rfo): c2 from e2, driven by i2 - e2
    linear, transfer = split_transconductance(stage_matrix(admittances, 2), 2, 0, 1)
    values.update(stage_parameters("s2", linear, transfer, peaks[2]/vsat_unit))

    values["idd_on"] = bias["idd_on"]
    values["idd_off"] = bias["idd_off"]
    values["r_ib1"] = bias["v_ib1"]/bias["i_ib1"]
    values["r_ib2"] = bias["v_ib2"]/bias["i_ib2"]
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
    return values


def declared_parameters(source):
    """Names of the real parameters that a Verilog-A module declares."""
    names = []
    for statement in re.findall(r"^\s*parameter\s+real\s+([^;]*);", source, re.MULTILINE):
        names += re.findall(r"(\w+)\s*=", statement)
    if not names:
        raise ModelError("the model declares no parameters")
    return names


def check_card(values, declared):
    """Every card value names a parameter, and every parameter but UNCARDED is set."""
    unknown = sorted(set(values) - set(declared))
    if unknown:
        raise ModelError(f"the model declares no {', '.join(unknown)}")
    unset = sorted(set(declared) - set(values) - set(UNCARDED))
    if unset:
        raise ModelError(f"the card leaves {', '.join(unset)} at the model's default")


def write_card(path, values, corner, name="yerdar_lna_fit"):
    lines = [f"* {Path(path).name}  yerdar_lna parameters at {corner}",
             "* Generated by python3 -m yerdar.model_bench from the block runs; do not edit.",
             f".model {name} yerdar_lna"]
    for key in sorted(values):
        lines.append(f"+ {key:<12} = {values[key]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")
