# =============================================================================
# touchstone.py  Strict Touchstone 1 reader and N-port writer
# =============================================================================

import re
from dataclasses import dataclass

import numpy as np

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PARAMETERS = ("s", "y", "z", "h", "g")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)
RELATIVE_TOLERANCE = 1e-6


class TouchstoneError(ValueError):
    pass


@dataclass
class TwoPort:
    freq: np.ndarray
    s: np.ndarray
    z0: float


@dataclass
class NPort:
    freq: np.ndarray
    s: np.ndarray
    z0: float


def read_s2p(path, fmin=None, fmax=None):
    """Read a two-port S-parameter file; fmin and fmax (Hz) are the span it must cover."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except UnicodeDecodeError as error:
        raise TouchstoneError(f"{path}: not a text file ({error})") from None

    options = None
    rows = []
    lines = text.split("\n")
    for number, raw in enumerate(lines, start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if line.startswith("#"):
            if options is not None:
                raise TouchstoneError(f"{where}: second option line")
            options = parse_options(line, where)
            continue
        if options is None:
            raise TouchstoneError(f"{where}: data before the option line")
        if number == len(lines):
            raise TouchstoneError(f"{where}: last row has no line end, the file looks truncated")
        rows.append(parse_row(line, where))

    if options is None:
        raise TouchstoneError(f"{path}: no option line ('# <unit> S <RI|MA|DB> R <z0>')")
    if not rows:
        raise TouchstoneError(f"{path}: no data rows")

    unit, form, z0 = options
    data = np.array(rows)
    freq = data[:, 0] * UNITS[unit]
    check_frequencies(path, freq, fmin, fmax)

    pairs = data[:, 1:].reshape(-1, 4, 2)
    values = to_complex(pairs[:, :, 0], pairs[:, :, 1], form)

    # Touchstone 1 two-port order is S11 S21 S12 S22
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]
    return TwoPort(freq=freq, s=s, z0=z0)


def parse_options(line, where):
    unit, parameter, form, z0 = "ghz", "s", "ma", 50.0
    tokens = line[1:].lower().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in UNITS:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            form = token
        elif token == "r":
            index += 1
            if index == len(tokens) or not NUMBER.fullmatch(tokens[index]):
                raise TouchstoneError(f"{where}: option R needs a number")
            z0 = float(tokens[index])
        else:
            raise TouchstoneError(f"{where}: unknown option '{token}'")
        index += 1

    if parameter != "s":
        raise TouchstoneError(f"{where}: parameter {parameter.upper()} given, only S is read")
    if not z0 > 0:
        raise TouchstoneError(f"{where}: reference impedance must be positive")
    return unit, form, z0


def parse_row(line, where):
    tokens = line.split()
    if len(tokens) != 9:
        raise TouchstoneError(f"{where}: {len(tokens)} values in a row, a two-port row has 9")
    values = []
    for token in tokens:
        if NON_FINITE.fullmatch(token):
            raise TouchstoneError(f"{where}: non-finite value '{token}'")
        if not NUMBER.fullmatch(token):
            raise TouchstoneError(f"{where}: '{token}' is not a number")
        value = float(token)
        if not np.isfinite(value):
            raise TouchstoneError(f"{where}: non-finite value '{token}'")
        values.append(value)
    return values


def check_frequencies(path, freq, fmin, fmax):
    if np.any(np.diff(freq) <= 0):
        bad = int(np.argmax(np.diff(freq) <= 0)) + 1
        raise TouchstoneError(f"{path}: frequency does not increase at data row {bad + 1}")
    if fmin is not None and freq[0] > fmin * (1 + RELATIVE_TOLERANCE):
        raise TouchstoneError(f"{path}: starts at {freq[0]:.6g} Hz, above {fmin:.6g} Hz")
    if fmax is not None and freq[-1] < fmax * (1 - RELATIVE_TOLERANCE):
        raise TouchstoneError(f"{path}: ends at {freq[-1]:.6g} Hz, below {fmax:.6g} Hz")


def to_complex(first, second, form):
    if form == "ri":
        return first + 1j * second
    if form == "ma":
        magnitude = first
    else:
        magnitude = 10 ** (first / 20)
    return magnitude * np.exp(1j * np.deg2rad(second))


#------------------------------------------------------------------------------
# N ports
#------------------------------------------------------------------------------
# A two-port row holds S11 S21 S12 S22. From three ports on, each row of the
# matrix starts a line and holds at most four pairs a line.

def matrix_order(ports):
    """(row, column) of every value of one frequency, in the file's order."""
    if ports == 2:
        return [(0, 0), (1, 0), (0, 1), (1, 1)]
    return [(row, column) for row in range(ports) for column in range(ports)]


def line_pairs(ports):
    """Number of value pairs on each line of one frequency's block."""
    if ports <= 2:
        return [ports * ports]
    return [min(4, ports - start) for start in range(0, ports, 4)] * ports


def named_ports(path):
    found = re.fullmatch(r".*\.s(\d+)p", str(path).lower())
    return int(found.group(1)) if found else None


def port_count(path, ports):
    named = named_ports(path)
    if ports is None and named is None:
        raise TouchstoneError(f"{path}: the name does not end in .sNp and no port count is given")
    if ports is not None and named is not None and ports != named:
        raise TouchstoneError(f"{path}: the name says {named} ports, {ports} were asked for")
    count = ports if ports is not None else named
    if count < 1:
        raise TouchstoneError(f"{path}: a file has at least one port")
    return count


def read_snp(path, ports=None, fmin=None, fmax=None):
    """Read an N-port S-parameter file; fmin and fmax (Hz) are the span it must cover."""
    ports = port_count(path, ports)
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except UnicodeDecodeError as error:
        raise TouchstoneError(f"{path}: not a text file ({error})") from None

    layout = line_pairs(ports)
    options = None
    blocks = []
    position = 0
    lines = text.split("\n")
    for number, raw in enumerate(lines, start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if line.startswith("#"):
            if options is not None:
                raise TouchstoneError(f"{where}: second option line")
            options = parse_options(line, where)
            continue
        if options is None:
            raise TouchstoneError(f"{where}: data before the option line")
        if number == len(lines):
            raise TouchstoneError(f"{where}: last line has no line end, the file looks truncated")

        expected = 2 * layout[position] + (1 if position == 0 else 0)
        tokens = line.split()
        if len(tokens) != expected:
            place = "the first line" if position == 0 else f"line {position + 1}"
            raise TouchstoneError(f"{where}: {len(tokens)} values, {place} of a {ports}-port "
                                  f"frequency block holds {expected}")
        values = parse_values(tokens, where)
        if position == 0:
            blocks.append(values)
        else:
            blocks[-1].extend(values)
        position = (position + 1) % len(layout)

    if options is None:
        raise TouchstoneError(f"{path}: no option line ('# <unit> S <RI|MA|DB> R <z0>')")
    if not blocks:
        raise TouchstoneError(f"{path}: no data rows")
    if position != 0:
        raise TouchstoneError(f"{path}: the last frequency block stops after {position} of its "
                              f"{len(layout)} lines, the file looks truncated")

    unit, form, z0 = options
    data = np.array(blocks)
    freq = data[:, 0] * UNITS[unit]
    check_frequencies(path, freq, fmin, fmax)

    pairs = data[:, 1:].reshape(len(freq), ports * ports, 2)
    values = to_complex(pairs[:, :, 0], pairs[:, :, 1], form)
    s = np.empty((len(freq), ports, ports), dtype=complex)
    for index, (row, column) in enumerate(matrix_order(ports)):
        s[:, row, column] = values[:, index]
    return NPort(freq=freq, s=s, z0=z0)


def parse_values(tokens, where):
    values = []
    for token in tokens:
        if NON_FINITE.fullmatch(token):
            raise TouchstoneError(f"{where}: non-finite value '{token}'")
        if not NUMBER.fullmatch(token):
            raise TouchstoneError(f"{where}: '{token}' is not a number")
        values.append(float(token))
    return values


def write_snp(path, freq, s, z0=50.0, comments=()):
    """Write S-parameters (Hz, complex points by ports by ports) as Touchstone 1, RI in GHz."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(freq):
        raise TouchstoneError(f"{path}: S must be points by ports by ports, got {s.shape} "
                              f"for {len(freq)} frequencies")
    ports = s.shape[1]
    if named_ports(path) != ports:
        raise TouchstoneError(f"{path}: a {ports}-port file must be named .s{ports}p")
    if not len(freq) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise TouchstoneError(f"{path}: frequencies must be positive and increase")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s.real))
            and np.all(np.isfinite(s.imag))):
        raise TouchstoneError(f"{path}: non-finite value")
    if not z0 > 0:
        raise TouchstoneError(f"{path}: reference impedance must be positive")

    lines = [f"! {comment}" if comment else "!" for comment in comments]
    lines.append(f"# GHz S RI R {z0:g}")
    order = matrix_order(ports)
    layout = line_pairs(ports)
    for point, hz in enumerate(freq):
        values = [s[point, row, column] for row, column in order]
        start = 0
        for position, count in enumerate(layout):
            pairs = " ".join(f"{value.real: .10e} {value.imag: .10e}"
                             for value in values[start:start + count])
            lead = f"{hz / 1e9:<18.12g}" if position == 0 else " " * 18
            lines.append(f"{lead} {pairs}")
            start += count

    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
