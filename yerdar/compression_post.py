# =============================================================================
# compression_post.py  Input 1 dB compression point from transient runs
# =============================================================================

import os
import re
import sys

import numpy as np

from yerdar.compression import dbm_available, dbm_delivered, harmonic_fit, p1db
from yerdar.post import PostError, run_folder

F0_HZ      = 76.5e9
MIN_FILES  = 4
HEADER     = ["time", "v(src)", "v(rfout)"]
NODES      = ["v(xlna.c1)", "v(xlna.e1)", "v(xlna.xcore.b1)", "v(xlna.c2)",
              "v(xlna.xcore.b2)", "ic1", "ic2"]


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


def read_table(path):
    """Header and rows of one wrdata file, which starts with HEADER."""
    with open(path, encoding="utf-8") as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty file")

    header = lines[0].lower().split()
    if header[:len(HEADER)] != HEADER:
        raise PostError(f"{path}: header is {lines[0].split()}, expected {HEADER} first")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise PostError(f"{path}:{number}: {len(tokens)} values, expected {len(header)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise PostError(f"{path}:{number}: not a row of numbers: '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise PostError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise PostError(f"{path}: no data rows")
    return header, np.array(rows)


def read_waveforms(path):
    """Columns time, v(src) and v(rfout) of one wrdata file."""
    _, data = read_table(path)
    return data[:, 0], data[:, 1], data[:, 2]


def read_step(path):
    """Every column of one power step, by name."""
    header, data = read_table(path)
    if header != HEADER + NODES:
        raise PostError(f"{path}: header is {header}, expected {HEADER + NODES}")
    return {name: data[:, column] for column, name in enumerate(header)}

# -----------------------------------------------------------------------------
# Stages at the compression point
# -----------------------------------------------------------------------------


def stage_levels(step, f0):
    """DC levels, fundamentals and least Vce of one power step."""
    time = step["time"]
    fits = {name: harmonic_fit(time, step[name], f0) for name in HEADER[1:] + NODES}
    vce1 = step["v(xlna.c1)"] - step["v(xlna.e1)"]
    vce2 = step["v(xlna.c2)"]
    return {
        "vce1_min": float(vce1.min()),
        "vce2_min": float(vce2.min()),
        "vce1_mean": harmonic_fit(time, vce1, f0)[0],
        "vce2_mean": harmonic_fit(time, vce2, f0)[0],
        "vb1": fits["v(xlna.xcore.b1)"][0],
        "vb2": fits["v(xlna.xcore.b2)"][0],
        "ic1": fits["ic1"][0],
        "ic2": fits["ic2"][0],
        "ic1_swing": fits["ic1"][1] / fits["ic1"][0],
        "ic2_swing": fits["ic2"][1] / fits["ic2"][0],
        "gain_db": 20 * np.log10(fits["v(rfout)"][1] / fits["v(src)"][1]),
        "gain1_db": 20 * np.log10(fits["v(xlna.c1)"][1] / fits["v(xlna.xcore.b1)"][1]),
        "gain2_db": 20 * np.log10(fits["v(xlna.c2)"][1] / fits["v(xlna.xcore.b2)"][1]),
    }


def stage_figures(pin, levels, ip1db):
    """Figures at the step nearest the input P1dB, against the smallest drive."""
    order = np.argsort(pin)
    near = order[np.argmin(np.abs(np.array(pin)[order] - ip1db))]
    low, high = levels[order[0]], levels[near]
    for name in ("ic1", "ic2"):
        if not low[name] > 0:
            raise PostError(f"mean {name} is {low[name]:.3g} A at the smallest drive")
    return {
        "step_pin_dbm":   pin[near],
        "vce1_low_v":     low["vce1_mean"],
        "vce1_min_v":     high["vce1_min"],
        "vce2_low_v":     low["vce2_mean"],
        "vce2_min_v":     high["vce2_min"],
        "vb1_shift_mv":   1e3 * (high["vb1"] - low["vb1"]),
        "vb2_shift_mv":   1e3 * (high["vb2"] - low["vb2"]),
        "ic1_ma":         1e3 * high["ic1"],
        "ic1_shift_pct":  100 * (high["ic1"] / low["ic1"] - 1),
        "ic2_ma":         1e3 * high["ic2"],
        "ic2_shift_pct":  100 * (high["ic2"] / low["ic2"] - 1),
        "ic1_swing":      high["ic1_swing"],
        "ic2_swing":      high["ic2_swing"],
        "stage1_gain_db": low["gain1_db"],
        "stage2_gain_db": low["gain2_db"],
        "step_drop_db":   low["gain_db"] - high["gain_db"],
        "stage1_drop_db": low["gain1_db"] - high["gain1_db"],
        "stage2_drop_db": low["gain2_db"] - high["gain2_db"],
    }

# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------


def measure(folder, f0):
    pin, pout, levels = [], [], []
    for path in sweep_files(folder):
        step = read_step(path)
        try:
            pin.append(dbm_available(harmonic_fit(step["time"], step["v(src)"], f0)[1]))
            pout.append(dbm_delivered(harmonic_fit(step["time"], step["v(rfout)"], f0)[1]))
            levels.append(stage_levels(step, f0))
        except ValueError as error:
            raise PostError(f"{path}: {error}") from None

    order = np.argsort(pin)
    point = p1db(np.array(pin)[order], np.array(pout)[order])
    figures = {"ip1db_dbm": point.ip1db_dbm, "op1db_dbm": point.op1db_dbm,
               "gain_ss_db": point.gain_db}
    figures.update(stage_figures(pin, levels, point.ip1db_dbm))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise PostError(f"{folder}: {name} is {value}")
    return figures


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
