# =============================================================================
# datasheet.py  Datasheet and plots from the sign-off runs
# =============================================================================

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from yerdar.compression import dbm_available, dbm_delivered, fundamental, p1db
from yerdar.compression_post import F0_HZ, read_waveforms, sweep_files
from yerdar import model
from yerdar.figures import LINE, NUMBER
from yerdar.post import PostError
from yerdar.sparam_post import (BAND_HIGH_HZ, BAND_LOW_HZ, FIXED_FMAX_HZ, FIXED_FMIN_HZ,
                                MID_HZ, band_files, magnitude_db)
from yerdar.stability import rollett_k
from yerdar.touchstone import TouchstoneError, read_s2p

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

COMMAND   = "make datasheet"
GENERATOR = "yerdar/datasheet.py"

RUNS_DEFAULT   = "build/signoff"
SWEEPS_DEFAULT = "doc/sweeps/model_sweeps.csv"
OUT_DEFAULT    = "doc"

CONFIG_FOLDER = Path("signoff")
LNA_CELL      = Path("cells/yerdar_lna.spice")
PARAMS_CELL   = Path("cells/yerdar_params.spice")
LAYOUT_PNG    = Path("doc/layout.png")

LNA       = "yerdar"
CORE      = "yerdar_core"
SCHEMATIC = "yerdar_schematic"
CONFIGS   = (LNA, CORE, SCHEMATIC)

SIMULATES = {
    LNA:       "the extracted core inside the lumped match cell",
    CORE:      "the drawn core: DRC, LVS, extraction and the core alone in DC",
    SCHEMATIC: "the schematic core inside the lumped match cell",
}

CORE_CELLS = ("yerdar_lna", "yerdar_core")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_HEADER  = ["corner", "sweep", "frequency_ghz", "figure", "value", "unit"]
FAILED        = "failed"

SWEEP_GRID = {
    "compression": (("ip1db_dbm", "op1db_dbm", "psat_dbm"), (71.0, 76.5, 82.0)),
    "twotone":     (("iip3_dbm", "oip3_dbm"), (76.5,)),
}
SWEEP_LABELS = {
    "ip1db_dbm": "input 1 dB compression point",
    "op1db_dbm": "output 1 dB compression point",
    "psat_dbm":  "saturated output power",
    "iip3_dbm":  "input third-order intercept",
    "oip3_dbm":  "output third-order intercept",
    "gain_db":   "small-signal gain",
}

NF_FILE    = "nf_sweep.dat"
NF_HEADER  = ["frequency_ghz", "nf_db"]
NF_GRID    = (72.0, 73.0, 74.0, 75.0, 76.0, 76.5, 77.0, 78.0, 79.0, 80.0, 81.0)
NF_AGREE   = 0.005

VCE_FILES   = {1: "vce_run1.dat", 2: "vce_run2.dat"}
VCE_HEADER  = ["time", "vce_q1", "vce_q2", "vce_ref1", "vce_ref2", "vce_copy1", "vce_copy2"]
VCE_LABELS  = {
    "vce_q1":    "Q1",
    "vce_q2":    "Q2",
    "vce_ref1":  "mirror 1 reference",
    "vce_ref2":  "mirror 2 reference",
    "vce_copy1": "mirror 1 copy",
    "vce_copy2": "mirror 2 copy",
}

SPARAM_FIGURES = ("s21_min_db", "s21_mid_db", "s21_peak_ghz", "s11_max_db", "s22_max_db",
                  "k_min", "mu_min")
IDLE_FIGURES   = ("idd_ma", "idd_off_ua", "t_wake_us")
ENABLE_FIGURES = ("en_off_max_v", "en_threshold_v", "en_on_min_v",
                  "en_off_max_3v0_v", "en_threshold_3v0_v", "en_on_min_3v0_v")
HELD_FIGURES   = ("vce_partial_max_v", "vce_en_sweep_max_v")
RAMP_RUNS      = (("vce_rise_max_v", "VDD ramp with the references present"),
                  ("vce_toggle_max_v", "EN low from 2 to 3 us, references present"),
                  ("vce_late_max_v", "references arriving after VDD has settled"),
                  ("vce_withdrawn_off_max_v", "references withdrawn at EN's fall"),
                  ("vce_withdrawn_max_v", "references withdrawn with EN high"))
RAMP_FIGURES   = ("vce_max_v",)
NOISE_FIGURES  = ("nf_db",)

COMPRESSION_AGREE_DB = 1e-3

# PTAT law of the chip's bias block, checked against every corner's ptat
PTAT_KELVIN = 300.15
PTAT_AGREE  = 1e-3

PINS = {
    "RFIN":  ("input",  "RF input from the antenna, 50 ohm, AC coupled"),
    "RFOUT": ("output", "RF output to the 50 ohm mixer input, AC coupled"),
    "VDD":   ("supply", "supply, {vdd_low} to {vdd_high} V"),
    "VSS":   ("ground", "ground and substrate"),
    "IB1":   ("input",  "stage 1 mirror reference, {ib1} mA into the pin at {t0} C, "
                        "opened on die while EN is low"),
    "IB2":   ("input",  "stage 2 mirror reference, {ib2} mA into the pin at {t0} C, "
                        "opened on die while EN is low"),
    "EN":    ("input",  "enable, CMOS levels from VSS to VDD, high enables the amplifier"),
}

DECIMALS = {"dB": 2, "dBm": 2, "GHz": 1, "V": 3, "mA": 2, "uA": 3, "us": 3, "ohm": 3,
            "um2": 0, "": 4}

CORNER_COLOURS = {"tt": "black", "slow": "tab:red", "cold": "tab:blue", "fast": "tab:green",
                  "slow_fast_passives": "tab:purple", "fast_slow_passives": "tab:olive"}

# Aim for the spread of the least in-band S21 over the configuration's corners
GAIN_RANGE_AIM_DB = 6.0
TRACE_COLOURS  = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
FIGURE_INCHES  = (8.0, 5.0)
FIGURE_DPI     = 100
PLOT_STYLE     = {"font.family": "DejaVu Sans", "font.size": 9, "axes.grid": True,
                  "grid.alpha": 0.3}

class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)

# -----------------------------------------------------------------------------
# Plain readers
# -----------------------------------------------------------------------------


def read_text(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: cannot be read ({error})")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: not valid JSON ({error})")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: not valid TOML ({error})")


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        fail(f"{where}: '{text}' is not a finite number")
    return float(text)


def spice_number(text, where):
    try:
        return model.spice_number(text)
    except model.ModelError:
        fail(f"{where}: '{text}' is not a SPICE number")


def run_figures(path, required):
    """The 'name = number' lines of a run's log, the rest of the log skipped."""
    figures = {}
    for index, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.strip()
        if not re.match(r"[a-z_0-9]+ = ", line):
            continue
        match = LINE.fullmatch(line)
        if not match:
            fail(f"{path}:{index}: expected 'name = number', got '{line}'")
        name, text = match.groups()
        if name in figures:
            fail(f"{path}:{index}: {name} given twice")
        figures[name] = number(text, f"{path}:{index}")
    missing = [name for name in required if name not in figures]
    if missing:
        fail(f"{path}: missing {', '.join(missing)}")
    return figures


def file_date(paths):
    """Modification dates (UTC) of the files, as one date or a range."""
    days = sorted({datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
                   .strftime("%Y-%m-%d") for path in paths})
    if not days:
        fail("no file to date")
    return days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"


def rounded(value, unit):
    text = f"{value:.{DECIMALS.get(unit, 3)}f}"
    return "0" + text[2:] if re.fullmatch(r"-0\.?0*", text) else text

# -----------------------------------------------------------------------------
# Specification rows and sign-off tables
# -----------------------------------------------------------------------------


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    statistic: str | None
    corners: list | None
    at: dict
    reason: str


@dataclass
class Entry:
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.split()[0].rstrip(",")


@dataclass
class Line:
    row: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_config(name):
    path = CONFIG_FOLDER / f"{name}.toml"
    config = read_toml(path)
    if "include" in config:
        included = read_toml(config["include"])
        for key in ("corner", "spec", "bench", "fault"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def spec_rows(config, name):
    rows = []
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            fail(f"signoff/{name}.toml: a [[spec]] row has no name or figure")
        rows.append(Row(name=entry["name"], figure=entry["figure"],
                        about=entry.get("about", ""), unit=entry.get("unit", ""),
                        minimum=entry.get("min"), maximum=entry.get("max"),
                        stretch=entry.get("stretch", False), samples=entry.get("samples", 0),
                        statistic=entry.get("statistic"), corners=entry.get("corners"),
                        at=entry.get("at", {}), reason=entry.get("reason", "")))
    return rows


def read_values(path):
    """values.csv of a run as {row: [Entry, ...]}, in the file's order."""
    reader = csv.reader(io.StringIO(read_text(path)))
    header = next(reader, None)
    if header != VALUES_HEADER:
        fail(f"{path}:1: header is {header}, expected {VALUES_HEADER}")

    values = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(VALUES_HEADER):
            fail(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, place, text, unit, _ = fields
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            fail(f"{where}: '{name}' is not a row name")
        if not place.strip():
            fail(f"{where}: row {name} has no corner")
        values.setdefault(name, []).append(Entry(place, number(text, where), unit))
    return values


def split_cells(line, where):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        fail(f"{where}: not a table line: '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """table.md of a run as a list of Line."""
    lines = [(index, text) for index, text in enumerate(read_text(path).splitlines(), start=1)
             if text.strip()]
    if len(lines) < 2:
        fail(f"{path}: no table")

    header = split_cells(lines[0][1], f"{path}:{lines[0][0]}")
    if header != TABLE_HEADER:
        fail(f"{path}:{lines[0][0]}: header is {header}, expected {TABLE_HEADER}")
    rule = split_cells(lines[1][1], f"{path}:{lines[1][0]}")
    if len(rule) != len(TABLE_HEADER) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        fail(f"{path}:{lines[1][0]}: expected the table's rule line")

    table = []
    for index, text in lines[2:]:
        cells = split_cells(text, f"{path}:{index}")
        if len(cells) != len(TABLE_HEADER):
            fail(f"{path}:{index}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        row, limit, worst, unit, where, _, _, status = cells
        if not row or not status:
            fail(f"{path}:{index}: row or status is empty")
        table.append(Line(row, limit, worst, unit, where, status))
    return table


def margin(value, minimum, maximum):
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins)


def worst(entries, minimum, maximum):
    """The entry with the least margin to its limits; the first one on a tie."""
    if not entries:
        fail("no value to pick a worst one from")
    if minimum is None and maximum is None:
        if len(entries) > 1:
            fail(f"{len(entries)} values and no limit to pick the worst one by")
        return entries[0]
    return min(entries, key=lambda entry: margin(entry.value, minimum, maximum))

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------


@dataclass
class Run:
    name: str
    folder: Path
    config: dict
    rows: list
    values: dict
    table: list
    report: dict
    date: str
    dated_by_file: bool

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        fail(f"signoff/{self.name}.toml has no row {name}")

    def entries(self, name):
        if name not in self.values:
            fail(f"{self.folder / 'spec' / 'values.csv'}: no line of row {name}")
        return self.values[name]

    def corners(self):
        return [corner["name"] for corner in self.config.get("corner", [])]


def report_date(report, path):
    for key in ("date", "finished", "started", "time"):
        text = report.get(key)
        if isinstance(text, str) and re.match(r"\d{4}-\d{2}-\d{2}", text):
            return text[:10], False
    return file_date([path]), True


def read_run(runs, name):
    folder = Path(runs) / name
    config = read_config(name)
    report_path = folder / "report.json"
    report = read_json(report_path)
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            fail(f"{report_path}: no '{key}' section")
    date, dated_by_file = report_date(report, report_path)
    run = Run(name=name, folder=folder, config=config, rows=spec_rows(config, name),
              values=read_values(folder / "spec" / "values.csv"),
              table=read_table(folder / "spec" / "table.md"),
              report=report, date=date, dated_by_file=dated_by_file)

    table_path = folder / "spec" / "table.md"
    if len(run.table) != len(run.rows):
        fail(f"{table_path}: {len(run.table)} rows, signoff/{name}.toml has {len(run.rows)}")
    for row, line in zip(run.rows, run.table):
        if line.row not in (row.about, row.name):
            fail(f"{table_path}: row '{line.row}' stands where {row.name} is expected")
    unknown = sorted(set(run.values) - {row.name for row in run.rows})
    if unknown:
        fail(f"{folder / 'spec' / 'values.csv'}: rows {', '.join(unknown)} are not in "
             f"signoff/{name}.toml")
    return run


def bench_folder(run, bench, corner):
    """Run folder of a bench at a corner; a row with 'at' adds its values to the name."""
    root = run.folder / "spec" / bench
    exact = root / corner
    if exact.is_dir():
        return exact
    # A longer corner name can begin with this one (slow_fast_passives, slow).
    longer = [other for other in run.corners() if other != corner and other.startswith(corner)]
    found = [path for path in sorted(root.glob(f"{corner}_*"))
             if path.is_dir() and not path.name.startswith(f"{corner}_sample_")
             and not any(path.name.startswith(f"{other}_") for other in longer)]
    if len(found) != 1:
        fail(f"{exact} is missing" if not found else
             f"{root}: {len(found)} run folders for corner {corner}")
    return found[0]


def bench_deck(entry):
    """A bench's deck, also where yerdar.twopass runs it as a command."""
    if "deck" in entry:
        return entry["deck"]
    words = entry.get("command", "").split()
    if "yerdar.twopass" in words and words.index("yerdar.twopass") + 1 < len(words):
        return f"benches/{words[words.index('yerdar.twopass') + 1]}.sp"
    fail(f"bench {entry.get('name')} has neither a deck nor a yerdar.twopass command")


def row_source(run, row):
    """'model', 'extracted' or 'schematic', from the row's figure and its bench's deck."""
    if row.figure.startswith("model."):
        return "model"
    bench = row.figure.split(".")[0]
    decks = [bench_deck(entry) for entry in run.config.get("bench", [])
             if entry.get("name") == bench]
    if len(decks) != 1:
        fail(f"signoff/{run.name}.toml: no single [[bench]] {bench} for row {row.name}")

    text = re.sub(r"\n\+", " ", read_text(decks[0]))
    cells = set()
    for line in text.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0][0] in "xX":
            cells.add(tokens[-1].lower())
    if not cells & set(CORE_CELLS):
        return "schematic"

    drawn = run.config.get("library", {}).get("layout") or any(
        cell.get("name") == "yerdar_core" and cell.get("layout")
        for cell in run.config.get("cell", []))
    return "extracted" if drawn else "schematic"

# -----------------------------------------------------------------------------
# Summary rows
# -----------------------------------------------------------------------------


@dataclass
class Summary:
    run: str
    row: Row
    line: Line
    source: str
    tt: Entry | None
    worst: Entry | None


def summarise(run, row, line):
    entries = run.values.get(row.name, [])
    source = row_source(run, row)
    table_path = run.folder / "spec" / "table.md"

    if not entries:
        if line.worst or "not measured" not in line.status:
            fail(f"{run.folder / 'spec' / 'values.csv'}: no value of row {row.name}, "
                 f"while {table_path} gives '{line.worst}' ({line.status})")
        return Summary(run.name, row, line, source, None, None)

    complete(run, row, entries)
    picked = worst(entries, row.minimum, row.maximum)
    if not line.worst:
        fail(f"{table_path}: row {row.name} has no worst value")
    listed = number(line.worst, f"{table_path}: row {row.name}")
    if not math.isclose(listed, picked.value, rel_tol=1e-4, abs_tol=1e-9) or \
            line.where != picked.where:
        fail(f"{table_path}: row {row.name} gives {line.worst} at {line.where}, "
             f"values.csv gives {picked.value:g} at {picked.where}")

    typical = [entry for entry in entries if entry.corner == "tt"]
    tt = worst(typical, row.minimum, row.maximum) if typical else None
    return Summary(run.name, row, line, source, tt, picked)


def complete(run, row, entries):
    """Every corner of the row holds its values, and no other corner does."""
    path = run.folder / "spec" / "values.csv"
    expected = row.corners or run.corners()
    found = [entry.corner for entry in entries]
    stray = sorted(set(found) - set(expected))
    if stray:
        fail(f"{path}: row {row.name} has values at {', '.join(stray)}, "
             f"not one of its corners")

    if row.samples and row.statistic:
        return
    if row.samples:
        if len(entries) != row.samples * len(set(found)):
            fail(f"{path}: row {row.name} has {len(entries)} values, expected {row.samples} "
                 f"a corner")
        return
    combinations = math.prod(len(value) if isinstance(value, list) else 1
                             for value in row.at.values())
    for corner in expected:
        if found.count(corner) != combinations:
            fail(f"{path}: row {row.name} has {found.count(corner)} values at {corner}, "
                 f"expected {combinations}")


def description(run, row):
    if row.about:
        return row.about
    for other in run.rows:
        if other.figure == row.figure and other.about and not other.corners \
                and not other.samples:
            return f"{other.about}, stretch goal" if row.stretch else other.about
    fail(f"signoff/{run.name}.toml: row {row.name} has no about text")


def status(summary):
    # signoff calls a row "met on the schematic" while any cell has no layout,
    # which the lumped match cell never has.
    text = summary.line.status
    if summary.run == LNA and summary.source == "extracted":
        text = text.replace(" on the schematic", "")
    return text

# -----------------------------------------------------------------------------
# Design files
# -----------------------------------------------------------------------------


def subcircuit_pins(path, name):
    text = re.sub(r"\n\+", " ", read_text(path))
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    fail(f"{path}: no .subckt {name} line")


def spice_params(path):
    params = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1)] = spice_number(match.group(2), f"{path}:{index}")
    return params

# -----------------------------------------------------------------------------
# Model sweeps
# -----------------------------------------------------------------------------


@dataclass
class Sweeps:
    generator: str
    cells: dict
    units: dict


def read_sweeps(path, corners):
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0][1:].strip():
        fail(f"{path}:1: expected a '#' line naming the file's generator")
    generator = lines[0][1:].strip()

    reader = csv.reader(io.StringIO("\n".join(lines[1:]) + "\n"))
    header = next(reader, None)
    if header != SWEEP_HEADER:
        fail(f"{path}:2: header is {header}, expected {SWEEP_HEADER}")

    cells, units = {}, {}
    for fields in reader:
        where = f"{path}:{reader.line_num + 1}"
        if len(fields) != len(SWEEP_HEADER):
            fail(f"{where}: {len(fields)} fields, expected {len(SWEEP_HEADER)}")
        corner, sweep, frequency, figure, text, unit = (field.strip() for field in fields)
        if corner not in corners:
            fail(f"{where}: corner '{corner}' is not one of {', '.join(corners)}")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", sweep) or \
                not re.fullmatch(r"[a-z][a-z0-9_]*", figure):
            fail(f"{where}: '{sweep}' or '{figure}' is not a sweep and figure name")
        key = (sweep, number(frequency, where), figure)
        if (key, corner) in cells:
            fail(f"{where}: {sweep} {figure} at {frequency} GHz given twice at {corner}")

        if text == FAILED:
            if unit:
                fail(f"{where}: a failed point carries the unit '{unit}'")
            cells[(key, corner)] = None
            continue
        cells[(key, corner)] = number(text, where)
        if units.setdefault(key, unit) != unit:
            fail(f"{where}: unit '{unit}' differs from '{units[key]}' at another corner")

    keys = {key for key, _ in cells}
    needed = {(sweep, frequency, figure) for sweep, (figures, frequencies) in SWEEP_GRID.items()
              for frequency in frequencies for figure in figures}
    missing = [f"{sweep} {figure} at {frequency:g} GHz" for sweep, frequency, figure
               in sorted(needed - keys)]
    if missing:
        fail(f"{path}: no line of {', '.join(missing)}")
    for key in sorted(keys):
        absent = [corner for corner in corners if (key, corner) not in cells]
        if absent:
            fail(f"{path}: {key[0]} {key[2]} at {key[1]:g} GHz has no line at "
                 f"{', '.join(absent)}")
    return Sweeps(generator, cells, units)


def sweep_table(sweeps, corners):
    header = ["sweep", "frequency (GHz)", "figure", "unit"] + corners
    rows = []
    for key in sorted({key for key, _ in sweeps.cells},
                      key=lambda key: (key[0], key[1], key[2])):
        sweep, frequency, figure = key
        unit = sweeps.units.get(key, "")
        values = []
        for corner in corners:
            value = sweeps.cells[(key, corner)]
            values.append(FAILED if value is None else rounded(value, unit))
        rows.append([sweep, f"{frequency:g}", SWEEP_LABELS.get(figure, figure), unit] + values)
    return header, rows

# -----------------------------------------------------------------------------
# Bench data
# -----------------------------------------------------------------------------


def read_columns(path, header):
    """Columns of a file with one header line and rows of numbers."""
    lines = [(index, line) for index, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip()]
    if not lines or lines[0][1].split() != header:
        found = lines[0][1].split() if lines else []
        fail(f"{path}: header is {found}, expected {header}")
    rows = []
    for index, line in lines[1:]:
        tokens = line.split()
        if len(tokens) != len(header):
            fail(f"{path}:{index}: expected {len(header)} numbers, got '{line.strip()}'")
        rows.append([number(token, f"{path}:{index}") for token in tokens])
    if len(rows) < 2:
        fail(f"{path}: {len(rows)} data rows, at least 2 are needed")
    return np.array(rows)


def noise_curve(folder):
    path = folder / NF_FILE
    data = read_columns(path, NF_HEADER)
    frequency = data[:, 0]
    expected = np.array(NF_GRID)
    if len(frequency) != len(expected) or not np.allclose(np.sort(frequency), expected):
        fail(f"{path}: frequencies {[f'{value:g}' for value in frequency]}, "
             f"expected {[f'{value:g}' for value in expected]}")
    order = np.argsort(frequency)
    nf = run_figures(folder / "run.log", NOISE_FIGURES)["nf_db"]
    at_mid = data[order][np.isclose(frequency[order], MID_HZ / 1e9), 1][0]
    if abs(at_mid - nf) > NF_AGREE:
        fail(f"{path}: {at_mid:g} dB at {MID_HZ / 1e9:g} GHz, run.log gives nf_db = {nf:g}")
    return frequency[order], data[order, 1], [path]


def vce_traces(folder):
    runs = {index: read_columns(folder / name, VCE_HEADER) for index, name in VCE_FILES.items()}
    top = max(data[:, 1:].max() for data in runs.values())
    figure = run_figures(folder / "run.log", RAMP_FIGURES)["vce_max_v"]
    if top > figure + 1e-4:
        fail(f"{folder}: traces reach {top:g} V, above vce_max_v = {figure:g} V")
    return runs, [folder / name for name in VCE_FILES.values()]


def compression_curve(folder):
    pin, pout = [], []
    files = sweep_files(folder)
    for path in files:
        time, source, output = read_waveforms(path)
        try:
            pin.append(dbm_available(fundamental(time, source, F0_HZ)))
            pout.append(dbm_delivered(fundamental(time, output, F0_HZ)))
        except ValueError as error:
            fail(f"{path}: {error}")
    order = np.argsort(pin)
    pin, pout = np.array(pin)[order], np.array(pout)[order]
    return pin, pout, p1db(pin, pout), files

# -----------------------------------------------------------------------------
# Gathering
# -----------------------------------------------------------------------------


@dataclass
class Sheet:
    runs: dict
    corners: list
    corner_table: list
    pins: list
    ptat_t0: float
    sparam: dict
    idle: dict
    enable: dict
    ramp_runs: dict
    summaries: list
    sweeps: Sweeps
    sweeps_path: str
    curves: dict
    dates: dict
    area: float
    layout_checks: dict
    faults: list


def gather(runs_root, sweeps_path):
    runs = {name: read_run(runs_root, name) for name in CONFIGS}
    lna = runs[LNA]
    corners = lna.corners()
    if not corners:
        fail(f"signoff/{LNA}.toml: no [[corner]]")

    # corners and bias
    params = spice_params(PARAMS_CELL)
    for name in ("stage1_ie", "stage2_ie"):
        if name not in params:
            fail(f"{PARAMS_CELL}: no .param {name}")
    corner_table = []
    t0 = None
    for corner in lna.config["corner"]:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                fail(f"signoff/{LNA}.toml: a corner has no {key}")
        ptat = corner.get("params", {}).get("ptat")
        if ptat is None:
            fail(f"signoff/{LNA}.toml: corner {corner['name']} has no ptat")
        law = (corner["temp"] + 273.15) / PTAT_KELVIN
        if abs(ptat - law) > PTAT_AGREE:
            fail(f"signoff/{LNA}.toml: corner {corner['name']} has ptat {ptat}, "
                 f"T / {PTAT_KELVIN} K gives {law:.4f}")
        if ptat == 1.0:
            t0 = corner["temp"]
        corner_table.append((corner, ptat))
    if t0 is None:
        fail(f"signoff/{LNA}.toml: no corner with ptat = 1")

    # pins
    pins = subcircuit_pins(LNA_CELL, "yerdar_lna")
    if sorted(pins) != sorted(PINS):
        fail(f"{LNA_CELL}: pins {pins}, the datasheet describes {list(PINS)}")

    # summary rows, each schematic row after its extracted one
    summaries = []
    schematic = runs[SCHEMATIC]
    for row, line in zip(lna.rows, lna.table):
        summaries.append(summarise(lna, row, line))
        for other_row, other_line in zip(schematic.rows, schematic.table):
            if other_row.figure == row.figure and other_row.name == row.name:
                summaries.append(summarise(schematic, other_row, other_line))
    shown = {(summary.run, summary.row.name) for summary in summaries}
    for row in schematic.rows:
        if (SCHEMATIC, row.name) not in shown:
            fail(f"signoff/{SCHEMATIC}.toml: row {row.name} has no counterpart in {LNA}")

    # per-corner bench figures
    sparam, idle, curves, dates = {}, {}, {}, {}
    log_paths, idle_paths = [], []
    for corner in corners:
        folder = bench_folder(lna, "sparam", corner)
        sparam[corner] = run_figures(folder / "post.log", SPARAM_FIGURES)
        log_paths.append(folder / "post.log")
    dates["sparam figures"] = file_date(log_paths)

    idle_root = lna.folder / "spec" / "idle"
    if not idle_root.is_dir():
        fail(f"{idle_root} is missing")
    for folder in sorted(idle_root.iterdir()):
        if folder.name not in corners:
            fail(f"{folder}: not a run folder of a corner")
        idle[folder.name] = run_figures(folder / "run.log", IDLE_FIGURES)
        idle_paths.append(folder / "run.log")
    if not idle:
        fail(f"{idle_root}: no run folder")
    dates["idle"] = file_date(idle_paths)

    # EN levels from the vce bench's EN sweep, and each ramp run's largest Vce
    enable, ramp_runs, enable_paths, ramp_logs = {}, {}, [], []
    for corner in corners:
        folder = bench_folder(lna, "vce", corner)
        enable[corner] = run_figures(folder / "run.log", ENABLE_FIGURES + HELD_FIGURES)
        enable_paths.append(folder / "run.log")
        folder = bench_folder(lna, "ramp", corner)
        ramp_runs[corner] = run_figures(folder / "run.log", [name for name, _ in RAMP_RUNS])
        ramp_logs.append(folder / "run.log")
    dates["enable"] = file_date(enable_paths)
    dates["ramp runs"] = file_date(ramp_logs)

    # curves
    sparam_paths, band_paths, noise_paths, compression_paths, ramp_paths = [], [], [], [], []
    for corner in corners:
        folder = bench_folder(lna, "sparam", corner)
        fixed = read_s2p(folder / "sp_fixed.s2p", fmin=FIXED_FMIN_HZ, fmax=FIXED_FMAX_HZ)
        bands = band_files(folder)
        networks = [read_s2p(path) for path in bands]
        curves[("sparam", corner)] = (fixed, networks)
        sparam_paths.append(folder / "sp_fixed.s2p")
        band_paths += bands

        frequency, nf, files = noise_curve(bench_folder(lna, "noise", corner))
        curves[("noise", corner)] = (frequency, nf)
        noise_paths += files

        folder = bench_folder(lna, "compression", corner)
        pin, pout, point, files = compression_curve(folder)
        row_values = [entry for entry in lna.entries("ip1db") if entry.corner == corner]
        if len(row_values) != 1 or \
                abs(row_values[0].value - point.ip1db_dbm) > COMPRESSION_AGREE_DB:
            fail(f"{folder}: input P1dB {point.ip1db_dbm:.4f} dBm from the waveforms "
                 f"disagrees with the ip1db row at {corner}")
        curves[("compression", corner)] = (pin, pout, point)
        compression_paths += files

        traces, files = vce_traces(bench_folder(lna, "ramp", corner))
        curves[("ramp", corner)] = traces
        ramp_paths += files
    dates["sparam"] = file_date(sparam_paths)
    dates["bands"] = file_date(band_paths)
    dates["noise"] = file_date(noise_paths)
    dates["compression"] = file_date(compression_paths)
    dates["ramp"] = file_date(ramp_paths)

    # drawn core
    core = runs[CORE]
    areas = {key: value for key, value in core.report["figures"].items()
             if key.endswith("area_um2")}
    if len(areas) != 1:
        fail(f"{core.folder / 'report.json'}: {len(areas)} area_um2 figures, expected 1")
    area = next(iter(areas.values()))
    if not isinstance(area, (int, float)) or not area > 0:
        fail(f"{core.folder / 'report.json'}: area_um2 is {area!r}")
    layout_checks = {}
    for check in ("drc", "lvs"):
        found = core.report["checks"].get(check)
        if not found or "status" not in found:
            fail(f"{core.folder / 'report.json'}: no {check} check")
        layout_checks[check] = found["status"]

    if not LAYOUT_PNG.is_file():
        fail(f"{LAYOUT_PNG} is missing (made by layout/plot.py)")

    return Sheet(runs=runs, corners=corners, corner_table=corner_table, pins=pins,
                 ptat_t0=t0, sparam=sparam, idle=idle, enable=enable,
                 ramp_runs=ramp_runs, summaries=summaries,
                 sweeps=read_sweeps(sweeps_path, corners), sweeps_path=str(sweeps_path),
                 curves=curves, dates=dates, area=area, layout_checks=layout_checks,
                 faults=planted_faults(runs))


def planted_faults(runs):
    faults = []
    for name in CONFIGS:
        run = runs[name]
        check = run.report["checks"].get("faults")
        if not check or "status" not in check:
            fail(f"{run.folder / 'report.json'}: no faults check")
        items = {item.get("name"): item for item in check.get("items", [])}
        listed = run.config.get("fault", [])
        for fault in listed:
            item = items.get(fault.get("name"))
            if item is None:
                fail(f"{run.folder / 'report.json'}: planted fault {fault.get('name')} "
                     f"has no result")
            faults.append((name, fault["name"], fault.get("fails", ""),
                           item.get("status") == "pass", item.get("text", "")))
        if not listed and check["status"] != "n/a":
            fail(f"{run.folder / 'report.json'}: faults check is {check['status']} "
                 f"with no [[fault]] listed")
    return faults

# -----------------------------------------------------------------------------
# Markdown
# -----------------------------------------------------------------------------


def table(header, rows):
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths))
             + " |" for line in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def ghz(hertz):
    return f"{hertz / 1e9:g}"


def volts(value):
    return f"{value:.1f}"


def verb(status):
    return {"pass": "passes", "fail": "fails"}.get(status, f"is {status}")


def value_at(run, name, corner):
    found = [entry for entry in run.entries(name) if entry.corner == corner]
    if len(found) != 1:
        fail(f"{run.folder / 'spec' / 'values.csv'}: {len(found)} values of {name} at {corner}")
    return found[0].value


def write_markdown(sheet, runs_root, out):
    lna, core = sheet.runs[LNA], sheet.runs[CORE]
    vdd = [corner["vdd"] for corner, _ in sheet.corner_table]
    temp = [corner["temp"] for corner, _ in sheet.corner_table]
    vce_limit = lna.row("vce_dc").maximum
    band = f"{ghz(BAND_LOW_HZ)} to {ghz(BAND_HIGH_HZ)} GHz"
    params = spice_params(PARAMS_CELL)
    text = []

    # title and design
    text.append("# Yerdar low-noise amplifier, " + band)
    text.append(f"This datasheet is generated by `{COMMAND}` ({GENERATOR}) from the sign-off "
                f"runs under {runs_root} and from {sheet.sweeps_path}. It must not be edited "
                f"by hand, because the next run of the generator overwrites it.")
    text.append(f"Yerdar is a single-ended low-noise amplifier for the {band} receive channel "
                f"of an automotive radar chip, on IHP SG13G2. Two common-emitter npn13G2 "
                f"stages give the gain. Each base is biased by an HBT current mirror through "
                f"a series rppd resistor, and each collector is fed through a choke from a "
                f"collector clamp, in which an sg13_hv NMOS source follower holds the "
                f"collector-emitter voltage of every npn13G2 below {vce_limit:g} V while the "
                f"supply runs from {volts(min(vdd))} to {volts(max(vdd))} V. The lines, stubs and coils "
                f"are lumped models in the match cell (yerdar_match), and the transistors, "
                f"mirrors and clamps form the drawn core (yerdar_core).")

    # pins
    text.append("## 1. Pins")
    text.append("The pins are listed in the following table, in the order of the yerdar_lna "
                "subcircuit.")
    fill = {"vdd_low": volts(min(vdd)), "vdd_high": volts(max(vdd)),
            "ib1": rounded(params["stage1_ie"] * 1e3, "mA"),
            "ib2": rounded(params["stage2_ie"] * 1e3, "mA"), "t0": f"{sheet.ptat_t0:g}"}
    text.append(table(["pin", "direction", "description"],
                      [[pin, PINS[pin][0], PINS[pin][1].format(**fill)] for pin in sheet.pins]))
    text.append(f"The reference currents into IB1 and IB2 are proportional to absolute "
                f"temperature (T / {PTAT_KELVIN:g} K, the ptat factor of each corner), as the "
                f"chip's bias block supplies them.")

    # operating conditions
    text.append("## 2. Operating conditions")
    text.append(f"The amplifier is specified for a supply of {volts(min(vdd))} to "
                f"{volts(max(vdd))} V "
                f"and a temperature of {min(temp):g} to {max(temp):g} C. Every row is judged "
                f"at the corners in the following table, taken from the specification's "
                f"limits. Passive and HBT models without a named corner are typical.")
    rows = []
    for corner, ptat in sheet.corner_table:
        rows.append([corner["name"], corner["process"], volts(corner["vdd"]),
                     f"{corner['temp']:g}", corner.get("res", "typ"), corner.get("cap", "typ"),
                     corner.get("hbt", "typ"), f"{ptat:g}",
                     rounded(params["stage1_ie"] * ptat * 1e3, "mA"),
                     rounded(params["stage2_ie"] * ptat * 1e3, "mA")])
    text.append(table(["corner", "process", "VDD (V)", "temperature (C)", "resistors",
                       "capacitors", "HBT", "ptat", "IB1 (mA)", "IB2 (mA)"], rows))

    # runs
    text.append("## 3. Electrical characteristics")
    text.append("Every figure in this section was read from the sign-off runs in the "
                "following table.")
    rows = [[name, SIMULATES[name], sheet.runs[name].report["verdict"], sheet.runs[name].date]
            for name in CONFIGS]
    text.append(table(["configuration", "simulates", "verdict", "date"], rows))
    undated = [name for name in CONFIGS if sheet.runs[name].dated_by_file]
    if len(undated) == 1:
        text.append(f"The report of {undated[0]} records no date, so its date is the "
                    f"modification time (UTC) of its report.json.")
    elif undated:
        text.append(f"The reports of {listing(undated)} record no date, so each date is the "
                    f"modification time (UTC) of the configuration's report.json.")
    text.append("The yerdar configuration simulates the extracted core inside the lumped match "
                "cell. Its own table calls these rows \"met on the schematic\", because the "
                "match cell has no layout, and they are listed here as met, with the source "
                "extracted.")
    for summary in sheet.summaries:
        if summary.run == LNA and summary.source == "schematic":
            text.append(f"The {summary.row.figure.split('.')[0]} bench instantiates neither "
                        f"yerdar_lna nor yerdar_core, and the {summary.row.name} row is "
                        f"therefore simulated on the schematic cells and keeps the status "
                        f"that signoff gives it.")

    # summary
    text.append("### 3.1 Summary")
    text.append("Every row of the sign-off tables is listed in the following table with its "
                "value at tt and its worst value, over the corners and mismatch samples at "
                "which it is judged. The source names the netlist and the configuration.")
    rows = []
    for summary in sheet.summaries:
        run = sheet.runs[summary.run]
        unit = summary.row.unit
        if summary.worst is None:
            tt, worst_text, place = "not measured", "", ""
        else:
            tt = rounded(summary.tt.value, unit) if summary.tt else "not run"
            worst_text, place = rounded(summary.worst.value, unit), summary.worst.where
        limit = summary.line.limit if summary.line.limit != "no limit" else "none"
        rows.append([f"`{summary.row.name}`", description(run, summary.row), limit, unit, tt,
                     worst_text, place, f"{summary.source}, {summary.run}", status(summary)])
    text.append(table(["row", "parameter", "limit", "unit", "tt", "worst", "at", "source",
                       "status"], rows))
    for name in CONFIGS:
        report = sheet.runs[name].report
        for item in report["checks"].get("spec", {}).get("items", []):
            if item.get("status") != "fail":
                continue
            if item.get("pending"):
                text.append(f"The {item.get('name')} row of {name} is open, because "
                            f"{item['pending']}. It stands in signoff/pending, so the run "
                            f"ends {report['verdict']}.")
            else:
                text.append(f"The {item.get('name')} row of {name} fails "
                            f"({item.get('text', 'no text given')}).")
        if report.get("not_run"):
            text.append(f"The {name} run left out {listing(map(str, report['not_run']))}.")

    # S-parameters
    text.append("### 3.2 S-parameters by corner")
    text.append(f"The sparam bench's figures at each corner are listed in the following table "
                f"(yerdar configuration, post.log of each corner, "
                f"{sheet.dates['sparam figures']}). The S21 and S11 columns are taken across "
                f"{band}, K and mu from {ghz(FIXED_FMIN_HZ)} to {ghz(FIXED_FMAX_HZ)} GHz. S22 "
                f"is not a row of the specification.")
    rows = []
    for corner in sheet.corners:
        figures = sheet.sparam[corner]
        rows.append([corner, rounded(figures["s21_min_db"], "dB"),
                     rounded(figures["s21_mid_db"], "dB"), rounded(figures["s21_peak_ghz"], "GHz"),
                     rounded(figures["s11_max_db"], "dB"), rounded(figures["s22_max_db"], "dB"),
                     rounded(figures["k_min"], ""), rounded(figures["mu_min"], "")])
    text.append(table(["corner", "S21 least (dB)", f"S21 at {ghz(MID_HZ)} GHz (dB)",
                       "S21 peak (GHz)", "S11 largest (dB)", "S22 largest (dB)", "K least",
                       "mu least"], rows))
    gains = {corner: value_at(lna, "s21", corner) for corner in sheet.corners}
    low = min(gains, key=gains.get)
    high = max(gains, key=gains.get)
    spread = gains[high] - gains[low]
    text.append(f"The least S21 in the band runs from {rounded(gains[low], 'dB')} dB at {low} "
                f"to {rounded(gains[high], 'dB')} dB at {high}, a range of "
                f"{rounded(spread, 'dB')} dB over the corners, against the design's aim of at "
                f"most {GAIN_RANGE_AIM_DB:g} dB"
                + (". The aim is met." if spread <= GAIN_RANGE_AIM_DB else ", which is not met."))

    # collector-emitter window
    text.append("### 3.3 Collector-emitter voltage")
    supply = lna.row("vce_dc").at.get("vdd")
    if supply is None or lna.row("vce_ramp").at.get("vdd") != supply:
        fail(f"signoff/{LNA}.limits.toml: vce_dc and vce_ramp do not share one 'at' supply")
    text.append(f"The largest collector-emitter voltage of any npn13G2 is listed in the "
                f"following table against the limit of {vce_limit:g} V. The vce_dc and "
                f"vce_ramp rows run at VDD = {supply:g} V at every corner, and vce_core runs "
                f"the core alone at each corner's own supply.")
    rows = []
    for run, name in ((lna, "vce_dc"), (lna, "vce_ramp"), (core, "vce_core")):
        row = run.row(name)
        if row.maximum != vce_limit:
            fail(f"signoff/{run.name}.toml: row {name} has the limit {row.maximum}, "
                 f"vce_dc has {vce_limit}")
        cells = []
        for corner in sheet.corners:
            found = [entry for entry in run.entries(name) if entry.corner == corner]
            if len(found) > 1:
                fail(f"{run.folder / 'spec' / 'values.csv'}: {name} twice at {corner}")
            if found:
                cells.append(rounded(found[0].value, "V"))
            elif corner in run.corners():
                fail(f"{run.folder / 'spec' / 'values.csv'}: no value of {name} at {corner}")
            else:
                cells.append("not run")
        rows.append([f"`{name}`", description(run, row)] + cells
                    + [f"{row_source(run, row)}, {run.name}"])
    text.append(table(["row", "parameter"] + sheet.corners + ["source"], rows))
    absent = [corner for corner in sheet.corners if corner not in core.corners()]
    if absent:
        text.append(f"The yerdar_core configuration has no {listing(absent)} corner, because "
                    f"it runs the typical corner and the two extremes, so vce_core is not run "
                    f"there.")

    # supply current and power-down
    text.append("### 3.4 Supply current, power-down and wake-up")
    text.append(f"The supply current with EN high, the current drawn from VDD, IB1 and IB2 "
                f"together with EN low, and the wake-up time are listed in the following "
                f"table (idle bench, yerdar configuration, {sheet.dates['idle']}). The bench "
                f"feeds IB1 and IB2 from a PMOS mirror on a supply of its own, as the chip's "
                f"bias block does, so the EN-high current excludes the references. With EN "
                f"low a PMOS switch opens each clamp's divider at its top and each IB pin is "
                f"opened on die behind the mirror's delay. The wake-up time runs from EN's "
                f"rise until both collector currents are within 1 % and both collector "
                f"voltages within 10 mV of their final values.")
    rows = [[corner, rounded(sheet.idle[corner]["idd_ma"], "mA"),
             rounded(sheet.idle[corner]["idd_off_ua"], "uA"),
             rounded(sheet.idle[corner]["t_wake_us"], "us")]
            for corner in sheet.corners if corner in sheet.idle]
    text.append(table(["corner", "EN high (mA)", "EN low, VDD + IB1 + IB2 (uA)",
                       "wake-up (us)"], rows))
    not_run = [corner for corner in sheet.corners if corner not in sheet.idle]
    if not_run:
        reasons = [row.reason for row in lna.rows if row.figure.startswith("idle.") and row.reason]
        reason = reasons[0] if reasons else "no row asks for it there"
        text.append(f"The idle bench is not run at {listing(not_run)}, because {reason}.")
    text.append(f"EN is a CMOS input to an inverter on VDD. Its levels are listed in the "
                f"following table (vce bench, EN swept at 3.6 V and at 3.0 V, "
                f"{sheet.dates['enable']}). Below the low level both collector currents "
                f"are under 1 % of their value, above the high level they are within 1 % of "
                f"it, and the threshold is where they pass half of it.")
    rows = [[corner] + [rounded(sheet.enable[corner][name], "V") for name in ENABLE_FIGURES]
            for corner in sheet.corners]
    text.append(table(["corner", "low at 3.6 V", "threshold at 3.6 V", "high at 3.6 V",
                       "low at 3.0 V", "threshold at 3.0 V", "high at 3.0 V"], rows))
    partial = max(sheet.enable[corner]["vce_partial_max_v"] for corner in sheet.corners)
    between = max(sheet.enable[corner]["vce_en_sweep_max_v"] for corner in sheet.corners)
    if max(partial, between) > vce_limit:
        text.append(f"EN must be driven by a logic output and the references held at their "
                    f"values while EN is high. With both references at a few percent of "
                    f"their values the largest collector-emitter voltage reaches "
                    f"{rounded(partial, 'V')} V, and with EN held between its levels "
                    f"{rounded(between, 'V')} V (vce bench, {sheet.dates['enable']}).")

    # bias sequencing
    text.append("### 3.5 Bias sequencing")
    text.append(f"The ramp bench runs the sequences in the following table at every corner "
                f"at 3.6 V, each with the references from the bench's PMOS mirror, and gives "
                f"the largest collector-emitter voltage of any npn13G2 in each "
                f"(ramp bench, yerdar configuration, {sheet.dates['ramp runs']}). The limit "
                f"is {vce_limit:g} V.")
    rows = []
    for name, sequence in RAMP_RUNS:
        values = [sheet.ramp_runs[corner][name] for corner in sheet.corners]
        rows.append([sequence] + [rounded(value, "V") for value in values]
                    + ["held" if max(values) <= vce_limit else "not held"])
    text.append(table(["sequence"] + sheet.corners + ["at every corner"], rows))
    missed = [sequence for name, sequence in RAMP_RUNS
              if max(sheet.ramp_runs[corner][name] for corner in sheet.corners) > vce_limit]
    text.append("The references may be present or absent while VDD rises, may arrive after "
                "it, and may leave together with EN's fall or while EN is low, and EN may "
                "toggle with the references present.")
    if missed:
        text.append(f"The IP does not tolerate {listing(missed)}. The bias block must "
                    f"therefore stop its references together with EN's fall or after it.")

    # mismatch
    text.append("### 3.6 Mismatch")
    samples = lna.entries("s21_mismatch")
    row = lna.row("s21_mismatch")
    if len(samples) != row.samples:
        fail(f"{lna.folder / 'spec' / 'values.csv'}: {len(samples)} samples of s21_mismatch, "
             f"the row asks for {row.samples}")
    least = worst(samples, row.minimum, row.maximum)
    spread = lna.entries("s21_spread")
    if len(spread) != 1:
        fail(f"{lna.folder / 'spec' / 'values.csv'}: {len(spread)} values of s21_spread")
    text.append(f"Over {len(samples)} fixed-seed mismatch samples at tt, the least S21 across "
                f"{band} is {rounded(least.value, 'dB')} dB ({least.where}), and the "
                f"{lna.row('s21_spread').statistic} of S21 at {ghz(MID_HZ)} GHz is "
                f"{rounded(spread[0].value, 'dB')} dB (extracted, yerdar, {lna.date}).")

    # layout
    text.append("### 3.7 Layout")
    text.append(f"The drawn core measures {rounded(sheet.area, 'um2')} um2 "
                f"({sheet.area / 1e6:.4f} mm2), the area_um2 figure of the yerdar_core run of "
                f"{core.date}. In that run DRC {verb(sheet.layout_checks['drc'])} and LVS "
                f"{verb(sheet.layout_checks['lvs'])}. The match cell is lumped and has no "
                f"layout.")

    # faults
    text.append("### 3.8 Planted faults")
    text.append("Each planted fault is applied to a copy of the project, and must fail the "
                "check that it names. The results are listed in the following table.")
    rows = [[f"`{fault}`", name, f"`{fails}`", "caught" if caught else "not caught", detail]
            for name, fault, fails, caught, detail in sheet.faults]
    text.append(table(["fault", "configuration", "must fail", "result", "as reported"], rows))
    bare = [name for name in CONFIGS if not sheet.runs[name].config.get("fault")]
    if bare:
        text.append(f"The {listing(bare)} configuration lists no planted fault.")

    # views
    text.append("## 4. Views")
    lef = core.report["checks"].get("lef", {}).get("status", "not run")
    text.append(f"The views that a chip's integrator takes are listed in the following table, "
                f"each with the make target that writes it. None of their outputs is committed. "
                f"In the yerdar_core run of {core.date} signoff's lef check "
                f"{verb(lef)}.")
    text.append(table(["view", "make target", "contents"], [
        ["LEF abstract", "`make lef`",
         "build/lef/yerdar_core.lef, read from the drawn GDS, with every port on its own "
         "net's metal and all other metal under OBS"],
        ["xschem symbol, schematic and test bench", "`make xschem`",
         "xschem/yerdar_lna.sym and yerdar_lna.sch, which netlist to the yerdar_lna "
         "subcircuit of the cells, and yerdar_lna_tb.sch, a 50 ohm bench that ngspice runs "
         "and that prints S21 at 76.5 GHz"],
        ["core S-parameters", "`make touchstone`",
         "build/touchstone/yerdar_core_CORNER.s9p at every corner, the extracted core's own "
         "S-parameters from 0.1 to 150 GHz at RFI, E1, C1, VC1, I2, E2, C2, RFO and VC2, "
         "every port that the match cell meets, without the match cell"],
        ["LNA two-port", "`make touchstone`",
         "build/touchstone/yerdar_lna_CORNER.s2p, the LNA with its lumped match, valid from "
         "72 to 81 GHz only, because below the band the match's lumped Q falls under 15"],
    ]))

    # model sweeps
    text.append("## 5. Model sweeps")
    text.append(f"The long compression and two-tone sweeps run on the Verilog-A model, not on "
                f"transistors, so every figure in the following table is a model figure. They "
                f"are read from {sheet.sweeps_path}, whose first line reads "
                f"\"{sheet.sweeps.generator}\". A point whose sweep failed is given as "
                f"failed.")
    header, rows = sweep_table(sheet.sweeps, sheet.corners)
    text.append(table(header, rows))

    # plots
    text.append("## 6. Plots")
    text.append("Every curve below is read from the yerdar configuration's run folders, on the "
                "extracted core inside the lumped match cell, at the configuration's corners.")
    captions = [
        ("5.1 S21", "s21.png",
         f"S21 from {ghz(FIXED_FMIN_HZ)} to {ghz(FIXED_FMAX_HZ)} GHz is shown below "
         f"(sparam bench, sp_fixed.s2p, {sheet.dates['sparam']}). The losses of this span are "
         f"sized at {ghz(MID_HZ)} GHz. The curves are exact in the band and overstate the "
         f"losses below it."),
        ("5.2 S11", "s11.png",
         f"S11 over the same span is shown below (sparam bench, sp_fixed.s2p, "
         f"{sheet.dates['sparam']})."),
        ("5.3 Stability", "k.png",
         f"Rollett K is shown below over the band segments, each with its losses sized at its "
         f"own start frequency, as the sparam post script takes it (sparam bench, "
         f"sp_band_N.s2p, {sheet.dates['bands']})."),
        ("5.4 Noise figure", "nf.png",
         f"The noise figure from {NF_GRID[0]:g} to {NF_GRID[-1]:g} GHz is shown below, each "
         f"point with its losses sized at its own frequency up to {ghz(MID_HZ)} GHz (noise "
         f"bench, {NF_FILE}, {sheet.dates['noise']})."),
        ("5.5 Compression", "compression.png",
         f"Output power against available input power at {ghz(F0_HZ)} GHz is shown below, with "
         f"each corner's 1 dB compression point marked (compression bench, "
         f"compression_NN.dat, {sheet.dates['compression']})."),
        ("5.6 Collector-emitter voltage through the ramp", "vce_ramp.png",
         f"The collector-emitter voltage of every npn13G2 is shown below through the 1 us "
         f"ramp of VDD with the bias present, and EN low from 2 to 3 us (ramp bench run 1, "
         f"{VCE_FILES[1]}, {sheet.dates['ramp']}). The traces are sampled on a 10 ns grid, "
         f"and the vce_ramp row is taken from every time point of the run."),
        ("5.7 Collector-emitter voltage with late bias", "vce_late.png",
         f"The same voltages are shown below when the bias arrives after VDD has settled "
         f"(ramp bench run 2, {VCE_FILES[2]}, {sheet.dates['ramp']})."),
    ]
    for title, name, caption in captions:
        text.append(f"### {title}")
        text.append(caption)
        text.append(f"![{title.split(' ', 1)[1]}](plots/{name})")
    text.append("### 5.8 Layout")
    text.append("The drawn core is shown below, as drawn by layout/yerdar_core.py and pictured "
                "by layout/plot.py.")
    layout = Path(os.path.relpath(LAYOUT_PNG.resolve(), Path(out).resolve())).as_posix()
    text.append(f"![Drawn core]({layout})")

    return "\n\n".join(text) + "\n"

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------


def new_figure(rows=1, columns=1):
    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
        axes = figure.subplots(rows, columns, squeeze=False)
    return figure, axes


def png(figure, rect=(0, 0, 1, 1)):
    # No software tag and no date in the file, so a rerun on the same runs
    # writes the same bytes.
    buffer = io.BytesIO()
    with matplotlib.rc_context(PLOT_STYLE):
        figure.tight_layout(rect=rect)
        figure.savefig(buffer, format="png", dpi=FIGURE_DPI, metadata={"Software": None})
    return buffer.getvalue()


def shade_band(axis):
    axis.axvspan(BAND_LOW_HZ / 1e9, BAND_HIGH_HZ / 1e9, color="0.85", zorder=0)


def sparam_plot(sheet, parameter, title):
    figure, axes = new_figure()
    axis = axes[0, 0]
    shade_band(axis)
    for corner in sheet.corners:
        fixed, _ = sheet.curves[("sparam", corner)]
        values = magnitude_db(fixed.s[:, parameter[0], parameter[1]])
        axis.plot(fixed.freq / 1e9, values, color=CORNER_COLOURS.get(corner), label=corner,
                  linewidth=1)
    axis.set_xlim(0, FIXED_FMAX_HZ / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(f"{title} (dB)")
    axis.legend(loc="best")
    return png(figure)


def stability_plot(sheet, limit):
    figure, axes = new_figure()
    axis = axes[0, 0]
    shade_band(axis)
    for corner in sheet.corners:
        _, networks = sheet.curves[("sparam", corner)]
        freq = np.concatenate([network.freq for network in networks])
        k = np.concatenate([rollett_k(network.s) for network in networks])
        order = np.argsort(freq)
        axis.plot(freq[order] / 1e9, k[order], color=CORNER_COLOURS.get(corner), label=corner,
                  linewidth=1)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"K = {limit:g}")
    axis.set_yscale("log")
    axis.set_xlim(0, FIXED_FMAX_HZ / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(loc="best")
    return png(figure)


def noise_plot(sheet, limit):
    figure, axes = new_figure()
    axis = axes[0, 0]
    shade_band(axis)
    for corner in sheet.corners:
        frequency, nf = sheet.curves[("noise", corner)]
        axis.plot(frequency, nf, marker="o", markersize=3, color=CORNER_COLOURS.get(corner),
                  label=corner, linewidth=1)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.legend(loc="best")
    return png(figure)


def compression_plot(sheet):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in sheet.corners:
        pin, pout, point = sheet.curves[("compression", corner)]
        colour = CORNER_COLOURS.get(corner)
        axis.plot(pin, pout, marker="o", markersize=3, color=colour, linewidth=1,
                  label=f"{corner}, input P1dB {point.ip1db_dbm:.2f} dBm")
        axis.plot([point.ip1db_dbm], [point.op1db_dbm], marker="x", markersize=9,
                  markeredgewidth=2, color=colour, linestyle="none")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.legend(loc="best")
    return png(figure)


def vce_plot(sheet, run, limit):
    figure, axes = new_figure(2, 2)
    for axis, corner in zip(axes.flat, sheet.corners):
        data = sheet.curves[("ramp", corner)][run]
        for column, (name, colour) in enumerate(zip(VCE_HEADER[1:], TRACE_COLOURS), start=1):
            axis.plot(data[:, 0] * 1e6, data[:, column], color=colour, linewidth=1,
                      label=VCE_LABELS[name])
        axis.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"limit {limit:g} V")
        axis.set_title(corner)
        axis.set_ylim(-0.05, limit * 1.1)
    for axis in axes[1, :]:
        axis.set_xlabel("time (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("Vce (V)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7,
                  frameon=False)
    return png(figure, rect=(0, 0.05, 1, 1))


def make_plots(sheet):
    matplotlib.use("Agg")
    matplotlib.rcdefaults()
    lna = sheet.runs[LNA]
    return {
        "s21.png":         sparam_plot(sheet, (1, 0), "S21"),
        "s11.png":         sparam_plot(sheet, (0, 0), "S11"),
        "k.png":           stability_plot(sheet, lna.row("k").minimum),
        "nf.png":          noise_plot(sheet, lna.row("nf").maximum),
        "compression.png": compression_plot(sheet),
        "vce_ramp.png":    vce_plot(sheet, 1, lna.row("vce_ramp").maximum),
        "vce_late.png":    vce_plot(sheet, 2, lna.row("vce_ramp").maximum),
    }

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yerdar.datasheet",
                                     description="Datasheet and plots from the sign-off runs")
    parser.add_argument("--runs", default=RUNS_DEFAULT, help="root of the sign-off run folders")
    parser.add_argument("--sweeps", default=SWEEPS_DEFAULT, help="model sweep summary")
    parser.add_argument("--out", default=OUT_DEFAULT, help="folder of datasheet.md and plots/")
    arguments = parser.parse_args(argv)

    # Everything is read and drawn before the first file is written, so a
    # failed run leaves the previous datasheet whole.
    try:
        sheet = gather(arguments.runs, arguments.sweeps)
        markdown = write_markdown(sheet, arguments.runs, arguments.out)
        plots = make_plots(sheet)
    except (DatasheetError, PostError, TouchstoneError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    (out / "plots").mkdir(parents=True, exist_ok=True)
    for name, data in plots.items():
        (out / "plots" / name).write_bytes(data)
    (out / "datasheet.md").write_text(markdown, encoding="utf-8")
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
