# =============================================================================
# compression_post.py  Input 1 dB compression point from transient runs
# =============================================================================

import os
import re
import sys

import numpy as np

from yerdar.compression import dbm_available, dbm_delivered, fundamental, p1db
from yerdar.post import PostError, run_folder

F0_HZ      = 76.5e9
MIN_FILES  = 4
HEADER     = ["time", "v(src)", "v(rfout)"]


def frequency():
    text = os.environ.get("YERDAR_F0_HZ")
    if text is None:
        return F0_HZ
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"YERDAR_F0_HZ = '{text}' is not a number") from None
    if not (np.isfinite(value) and value > 0):
        raise PostError(f"YERDAR_F0_HZ = '{text}' must be positive")
    return value


def sweep_files(folder):
    found = {}
    for path in folder.glob("compression_*.dat"):
        match = re.fullmatch(r"compression_(\d+)\.dat", path.name)
        if match:
            found[int(match.group(1))] = path
    if len(found) < MIN_FILES:
        raise PostError(f"{folder}: {len(found)} compression_NN.dat files, "
                        f"at least {MIN_FILES} are needed")
    if sorted(found) != list(range(len(found))):
        raise PostError(f"{folder}: compression files are numbered {sorted(found)}, "
                        f"expected 0 to {len(found) - 1} without a gap")
    return [found[index] for index in sorted(found)]


def read_waveforms(path):
    """Columns time, v(src) and v(rfout) of one wrdata file."""
    with open(path, encoding="utf-8") as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty file")

    header = lines[0].lower().split()
    if header != HEADER:
        raise PostError(f"{path}: header is {lines[0].split()}, expected {HEADER}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(HEADER):
            raise PostError(f"{path}:{number}: {len(tokens)} values, expected {len(HEADER)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise PostError(f"{path}:{number}: not a row of numbers: '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise PostError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise PostError(f"{path}: no data rows")

    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def measure(folder, f0):
    pin, pout = [], []
    for path in sweep_files(folder):
        time, source, output = read_waveforms(path)
        try:
            pin.append(dbm_available(fundamental(time, source, f0)))
            pout.append(dbm_delivered(fundamental(time, output, f0)))
        except ValueError as error:
            raise PostError(f"{path}: {error}") from None

    order = np.argsort(pin)
    point = p1db(np.array(pin)[order], np.array(pout)[order])
    return {"ip1db_dbm": point.ip1db_dbm, "op1db_dbm": point.op1db_dbm,
            "gain_ss_db": point.gain_db}


def main():
    try:
        figures = measure(run_folder(), frequency())
    except (PostError, OSError, ValueError) as error:
        print(f"compression_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
