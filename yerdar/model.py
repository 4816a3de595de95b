# =============================================================================
# model.py  Parameters of the behavioural model from block runs
# =============================================================================

import re
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq

from yerdar import compression_post, spice_params
from yerdar.compression import dbm_available, dbm_delivered, fundamental, harmonic_fit
from yerdar.post import PostError

# The match cell's Q, written into its loss formulas as 15
QUALITY = 15
F0      = 76.5e9
BAND    = (71e9, 76.5e9, 82e9)
SPAN    = (71e9, 82e9)

MATCH_ELEMENTS = ("c_stub_in", "l_input", "l_emitter", "l_choke1", "l_inter",
                  "l_emitter2", "l_choke2", "l_output", "c_stub_out")
STAGE_PORTS    = {1: (1, 2, 3, 4), 2: (5, 6, 7, 8, 9)}
PORTS          = sum(len(pins) for pins in STAGE_PORTS.values())
BIAS_NAMES     = ("idd_on", "idd_off", "v_ib1", "v_ib2", "ic1", "ic2")

# Set in the module or by the sweeps, never by the card
UNCARDED       = ("fq", "fcap", "ven_width")

# Tone sweep on the model, dBm of available power
TONE_POWERS    = np.arange(-40, 6, 1.0)

# Stage compression run, the LNA on transistors
STEP_HEADER    = ["time", "v(src)", "v(rfout)", "v(xlna.rfi)", "v(xlna.e1)", "v(xlna.c1)",
                  "v(xlna.i2)", "v(xlna.e2)", "v(xlna.c2)"]
STAGE_NODES    = {1: ("v(xlna.rfi)", "v(xlna.e1)", "v(xlna.c1)"),
                  2: ("v(xlna.i2)", "v(xlna.e2)", "v(xlna.c2)")}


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
    """The block run's Y-matrices, from lines of 'frequency column row re im'.

    Returns the frequencies in ascending order and a matrix for each.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", "column", "row", "re", "im"]:
        raise ModelError(f"{path}: first line must be 'frequency column row re im'")

    matrices = {}
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        try:
            if len(tokens) != 5:
                raise ValueError
            frequency = float(tokens[0])
            column, row = int(tokens[1]), int(tokens[2])
            value = complex(float(tokens[3]), float(tokens[4]))
            if not (np.isfinite(frequency) and frequency > 0):
                raise ValueError
            if not (1 <= column <= ports and 1 <= row <= ports):
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'") from None
        matrix = matrices.setdefault(frequency, np.full((ports, ports), np.nan, dtype=complex))
        if not np.isnan(matrix[row - 1, column - 1]):
            raise ModelError(f"{path}:{number}: Y({row}, {column}) at {frequency:g} Hz given twice")
        matrix[row - 1, column - 1] = value

    if not matrices:
        raise ModelError(f"{path}: no admittances")
    for frequency, matrix in matrices.items():
        if not np.all(np.isfinite(matrix)):
            raise ModelError(f"{path}: {np.count_nonzero(~np.isfinite(matrix))} of "
                             f"{ports * ports} entries at {frequency:g} Hz missing or non-finite")
    frequencies = np.array(sorted(matrices))
    return frequencies, np.array([matrices[frequency] for frequency in frequencies])


def at_frequency(frequencies, matrices, frequency=F0):
    found = np.nonzero(np.abs(np.asarray(frequencies) - frequency) < 1)[0]
    if len(found) != 1:
        raise ModelError(f"the block runs hold no Y-matrix at {frequency:g} Hz")
    return matrices[found[0]]


def stage_matrix(matrix, stage):
    """One stage's block of a Y-matrix, or of each matrix of a stack."""
    index = [port - 1 for port in STAGE_PORTS[stage]]
    return np.asarray(matrix)[..., index, :][..., index]


#------------------------------------------------------------------------------
# Transconductance
#------------------------------------------------------------------------------

def split_transconductance(y, output, control, common):
    """Y less a current source from output to common driven by control - common.

    Its value is the part of Y(output, control) that Y(control, output) lacks,
    so the remainder is nearly reciprocal. Indices count from 0, and y may be
    a stack of matrices.
    """
    y = np.array(y, dtype=complex)
    if len({output, control, common}) != 3:
        raise ModelError("output, control and common must be three pins")
    transfer = y[..., output, control] - y[..., control, output]

    linear = y.copy()
    linear[..., output, control] -= transfer
    linear[..., output, common] += transfer
    linear[..., common, control] += transfer
    linear[..., common, common] -= transfer
    return linear, transfer


#------------------------------------------------------------------------------
# Frequency law
#------------------------------------------------------------------------------

def admittance_law(frequency, g, b, a, tau, f0=F0):
    """g + j (f / f0) b + a / (1 + j w tau), the law of every entry of a stage."""
    omega = 2*np.pi*np.asarray(frequency, dtype=float)
    return (np.multiply.outer(np.ones_like(omega), g)
            + 1j*np.multiply.outer(omega/(2*np.pi*f0), b)
            + np.multiply.outer(1/(1 + 1j*omega*tau), a))


def fit_law(frequencies, matrices, tau, f0=F0):
    """g, b and a of every entry, least squares over the block runs' frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    matrices = np.asarray(matrices, dtype=complex)
    if len(frequencies) < 2 or matrices.shape[0] != len(frequencies):
        raise ModelError("the frequency law needs a matrix at two frequencies at least")
    if not tau > 0:
        raise ModelError(f"the lag's time constant {tau:g} s is not positive")

    omega = 2*np.pi*frequencies
    lag = 1/(1 + 1j*omega*tau)
    basis = np.column_stack([np.ones_like(omega), 1j*omega/(2*np.pi*f0), lag])
    system = np.concatenate([basis.real, basis.imag])
    size = matrices.shape[1:]
    values = matrices.reshape(len(frequencies), -1)
    target = np.concatenate([values.real, values.imag])
    solution, _, rank, _ = np.linalg.lstsq(system, target, rcond=None)
    if rank < 3:
        raise ModelError("the block runs' frequencies cannot separate g, b and a")
    g, b, a = (row.reshape(size) for row in solution)
    return g, b, a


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


def read_step(path):
    """Columns of one power step of the stage compression run, by name."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != STEP_HEADER:
        raise ModelError(f"{path}: first line must be '{' '.join(STEP_HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'") from None
        if len(values) != len(STEP_HEADER) or not np.all(np.isfinite(values)):
            raise ModelError(f"{path}:{number}: expected {len(STEP_HEADER)} finite values")
        rows.append(values)
    if len(rows) < 64:
        raise ModelError(f"{path}: {len(rows)} samples, at least 64 are needed")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(STEP_HEADER)}


def stage_point(step, stage, f0=F0):
    """Peak of a stage's drive and its gain in dB to its collector."""
    drive, common, collector = STAGE_NODES[stage]
    time = step["time"]
    try:
        peak = fundamental(time, step[drive] - step[common], f0)
        swing = fundamental(time, step[collector], f0)
    except ValueError as failure:
        raise ModelError(str(failure)) from None
    if not (peak > 0 and swing > 0):
        raise ModelError(f"stage {stage} holds no tone")
    return peak, 20*np.log10(swing/peak)


def stage_curve(steps, stage, f0=F0):
    """Drive peaks and gains of one stage over the power steps, smallest first."""
    points = sorted(stage_point(step, stage, f0) for step in steps)
    peaks = np.array([point[0] for point in points])
    gains = np.array([point[1] for point in points])
    return peaks, gains


def compressed(gains, reference=1):
    """Whether the gain has fallen 1 dB below its first points' mean."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) <= reference:
        return False
    return bool(np.any(gains[reference:] <= gains[:reference].mean() - 1))


def compression_peak(peaks, gains, reference=1):
    """Drive peak at which the gain is 1 dB below its first points' mean.

    Between the two steps around it the drop is taken as a power of the peak,
    which tanh follows within 0.3 % of the peak on 3 dB steps, against 2.4 %
    for a straight line. A gain that expands first falls back to the line.
    """
    peaks = np.asarray(peaks, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if peaks.shape != gains.shape or len(peaks) <= reference:
        raise ModelError(f"{len(peaks)} points, more than {reference} are needed")
    if np.any(np.diff(peaks) <= 0):
        raise ModelError("the input peak does not rise through the steps")
    small = gains[:reference].mean()
    drop = small - gains
    below = np.nonzero(drop >= 1)[0]
    if len(below) == 0:
        raise ModelError(f"the gain never falls 1 dB, at most {drop.max():.2f} dB")

    last = below[0]
    if last < reference:
        raise ModelError("the gain is 1 dB down within the reference points")
    low, high = last - 1, last
    if drop[low] > 0:
        fraction = np.log(1/drop[low])/np.log(drop[high]/drop[low])
    else:
        fraction = (1 - drop[low])/(drop[high] - drop[low])
    return float(np.exp(np.log(peaks[low]) + fraction*np.log(peaks[high]/peaks[low])))


#------------------------------------------------------------------------------
# Model against transistors
#------------------------------------------------------------------------------

def read_band(path):
    """Frequencies, S21 and S11 in dB from lines of 'frequency s21_db s11_db'."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", "s21_db", "s11_db"]:
        raise ModelError(f"{path}: first line must be 'frequency s21_db s11_db'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(token) for token in line.split()]
            if len(values) != 3 or not np.all(np.isfinite(values)):
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'") from None
        rows.append(values)
    data = np.array(rows).reshape(-1, 3)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the frequencies must rise over two points at least")
    return data[:, 0], data[:, 1], data[:, 2]


def at_point(frequencies, values, frequency=F0):
    found = np.nonzero(np.abs(np.asarray(frequencies) - frequency) < 1)[0]
    if len(found) != 1:
        raise ModelError(f"no point at {frequency:g} Hz")
    return float(np.asarray(values)[found[0]])


def band_error(transistors, behavioural, span=SPAN):
    """Largest |S21 difference| in dB over span, from two (frequency, S21) grids."""
    frequency, s21 = (np.asarray(item, dtype=float) for item in transistors)
    model_frequency, model_s21 = (np.asarray(item, dtype=float) for item in behavioural)
    if frequency.shape != model_frequency.shape or np.any(np.abs(frequency - model_frequency) > 1):
        raise ModelError("the model and the transistors were run on different grids")
    if frequency[0] > span[0] + 1 or frequency[-1] < span[1] - 1:
        raise ModelError(f"the grid from {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                         f"cover {span[0]:g} to {span[1]:g} Hz")
    inside = (frequency >= span[0] - 1) & (frequency <= span[1] + 1)
    return float(np.max(np.abs(model_s21[inside] - s21[inside])))


def read_waveform(path, columns):
    """A whole wrdata run of the given number of columns, past its header."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ModelError(f"{path}: {failure}") from None
    if data.shape[1] != columns or len(data) < 64:
        raise ModelError(f"{path}: expected {columns} columns of a whole run")
    return data


def tone_sweep(folder, frequency, powers=TONE_POWERS):
    """Available input power and delivered output power of each tone_NN.dat."""
    pin, pout = [], []
    for index, power in enumerate(powers):
        data = read_waveform(Path(folder)/f"tone_{index:02d}.dat", 3)
        pin.append(power)
        pout.append(dbm_delivered(fundamental(data[:, 0], data[:, 2], frequency)))
    return np.array(pin), np.array(pout)


def check_gain(path, f0=F0):
    """Gain in dB from the source's available power to the load, one check run."""
    try:
        time, source, output = compression_post.read_waveforms(path)
        pin = dbm_available(harmonic_fit(time, source, f0)[1])
        pout = dbm_delivered(harmonic_fit(time, output, f0)[1])
    except (PostError, ValueError) as failure:
        raise ModelError(f"{path}: {failure}") from None
    return float(pout - pin)


def compression_at(small, large, f0=F0):
    """The transistors' gain compression in dB from run small to run large."""
    return check_gain(small, f0) - check_gain(large, f0)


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


def stage_parameters(prefix, stage, frequencies, admittances, vsat):
    """One stage's card values from its Y-matrices at the block runs' frequencies.

    The transconductance is met exactly at f0, and its pole is also the lag
    of every entry of the remainder.
    """
    matrices = stage_matrix(admittances, stage)
    linear, transfer = split_transconductance(matrices, 2, 0, 1)
    gm0, taum = lagging_transconductance(at_frequency(frequencies, transfer))
    g, b, a = fit_law(frequencies, linear, taum)

    values = {}
    for row in range(len(g)):
        for column in range(len(g)):
            entry = f"{row + 1}{column + 1}"
            values[f"{prefix}_g{entry}"] = g[row, column]
            values[f"{prefix}_b{entry}"] = b[row, column]
            values[f"{prefix}_a{entry}"] = a[row, column]
    values[f"{prefix}_gm0"] = gm0
    values[f"{prefix}_taum"] = taum
    values[f"{prefix}_vsat"] = vsat
    return values


def model_parameters(match, frequencies, admittances, bias, peaks, vsat_unit):
    """Every parameter of yerdar_lna, from the block runs' results."""
    values = dict(match)
    values["quality"] = QUALITY
    values["f0"] = F0

    # stage 1 over (rfi, e1, c1, vc1), stage 2 over (i2, e2, c2, vc2, rfo),
    # each with its source from collector to emitter, driven by input - emitter
    for stage in (1, 2):
        values.update(stage_parameters(f"s{stage}", stage, frequencies, admittances,
                                       peaks[stage]/vsat_unit))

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
