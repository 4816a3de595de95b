# =============================================================================
# test_datasheet.py  Datasheet generator on small inputs
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from yerdar.datasheet import (DatasheetError, Entry, bench_folder, read_sweeps, read_table, read_values,
                              sweep_table, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "slow", "cold", "fast"]


# values.csv and table.md
def test_tiny_table():
    values = read_values(CASES / "values.csv")
    assert list(values) == ["gain", "spread"]
    assert [(entry.where, entry.value, entry.unit) for entry in values["gain"]] == [
        ("tt", 14.5, "dB"), ("slow", 10.1, "dB"), ("fast", 17.7, "dB")]
    assert values["spread"][0].where == "tt, sigma of 30 samples"
    assert values["spread"][0].corner == "tt"
    assert values["spread"][0].value == pytest.approx(0.21856)

    table = read_table(CASES / "table.md")
    assert [line.row for line in table] == ["S21, least value across 76 to 77 GHz",
                                           "sigma of S21 at 76.5 GHz over mismatch"]
    assert (table[0].limit, table[0].worst, table[0].where) == ("at least 8", "10.1", "slow")
    assert table[1].status == "measured on the schematic (stretch)"


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "values_garbled.csv:3: '10.1.3' is not a finite number"),
    ("values_short.csv", "values_short.csv:3: 3 fields, expected 5"),
])
def test_garbled_values(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_values(CASES / name)


# worst value
@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_least(order):
    entries = [Entry("tt", 14.5, "dB"), Entry("slow", 10.1, "dB"), Entry("fast", 17.7, "dB")]
    assert worst(entries[::order], 8, None).where == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_most(order):
    entries = [Entry("tt", 4.35, "dB"), Entry("slow", 6.68, "dB")]
    assert worst(entries[::order], None, 7).where == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window(order):
    # 71.1 is 1.1 inside the lower limit, 84 is 1.0 inside the upper one
    entries = [Entry("slow", 71.1, "GHz"), Entry("fast", 84.0, "GHz")]
    assert worst(entries[::order], 70, 85).where == "fast"


def test_worst_needs_a_limit():
    entries = [Entry("tt", 1.0, ""), Entry("slow", 2.0, "")]
    with pytest.raises(DatasheetError, match="no limit"):
        worst(entries, None, None)


# model sweeps
def test_failed_sweep_point():
    sweeps = read_sweeps(CASES / "model_sweeps.csv", CORNERS)
    assert sweeps.generator == "Test input of tests/test_datasheet.py, not a model run"
    header, rows = sweep_table(sweeps, CORNERS)
    assert header[-4:] == CORNERS
    assert len(rows) == 11

    psat = [row for row in rows if row[:3] == ["compression", "82", "saturated output power"]]
    assert psat == [["compression", "82", "saturated output power", "dBm",
                     "6.60", "failed", "6.10", "3.10"]]
    failed = [cell for row in rows for cell in row if cell == "failed"]
    assert len(failed) == 1


def test_sweep_point_missing(tmp_path):
    lines = (CASES / "model_sweeps.csv").read_text().splitlines()
    path = tmp_path / "model_sweeps.csv"
    path.write_text("\n".join(line for line in lines
                              if not line.startswith("cold,twotone,76.5,oip3")) + "\n")
    with pytest.raises(DatasheetError, match="oip3_dbm at 76.5 GHz has no line at cold"):
        read_sweeps(path, CORNERS)


# command
def test_missing_run_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "yerdar.datasheet", "--runs", str(tmp_path / "runs"),
         "--sweeps", str(CASES / "model_sweeps.csv"), "--out", str(tmp_path / "doc")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{tmp_path / 'runs' / 'yerdar' / 'report.json'} is missing" in result.stderr
    assert not (tmp_path / "doc").exists()


#------------------------------------------------------------------------------
# Run folders of corners whose names share a beginning
#------------------------------------------------------------------------------

class FakeRun:
    def __init__(self, folder, corners):
        self.folder = folder
        self._corners = corners

    def corners(self):
        return self._corners


@pytest.mark.parametrize("order", [("slow", "slow_fast_passives"), ("slow_fast_passives", "slow")])
def test_bench_folder_with_longer_corner(tmp_path, order):
    for name in ("slow_vdd_3.6", "slow_fast_passives_vdd_3.6", "slow_sample_1"):
        (tmp_path / "spec" / "ramp" / name).mkdir(parents=True)
    run = FakeRun(tmp_path, list(order))
    assert bench_folder(run, "ramp", "slow").name == "slow_vdd_3.6"
    assert bench_folder(run, "ramp", "slow_fast_passives").name == "slow_fast_passives_vdd_3.6"


def test_bench_folder_missing(tmp_path):
    (tmp_path / "spec" / "ramp" / "slow_fast_passives_vdd_3.6").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="missing"):
        bench_folder(FakeRun(tmp_path, ["slow", "slow_fast_passives"]), "ramp", "slow")
