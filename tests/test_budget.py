# =============================================================================
# test_budget.py  Budget worked example and figure file errors
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from yerdar.budget import REQUIRED, corner_budget, passive
from yerdar.figures import FiguresError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budget"


def run(*files):
    return subprocess.run([sys.executable, "-m", "yerdar.budget", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True)


def worked():
    return read_figures(CASES / "tt.txt", REQUIRED)


def test_worked_numbers():
    budget = corner_budget(worked())
    assert budget.gain_db == pytest.approx(13.8, abs=1e-9)
    assert budget.gain_c2_db == pytest.approx(14.6, abs=1e-9)
    assert budget.ip1db_dbm == pytest.approx(-13.6, abs=0.05)
    # hand calculation: -10 log10(1 / 10^-1.04 + 10^1.46 / 10^0.38)
    assert budget.ip1db_dbm == pytest.approx(-13.6149, abs=1e-3)
    # Friis with passives at 300.15 K
    assert budget.nf_db == pytest.approx(4.3005, abs=1e-3)
    assert sum(budget.shares) == pytest.approx(1.0)


def test_passive_at_290_k():
    assert passive("line", 0.6, 290).nf_db == pytest.approx(0.6, abs=1e-12)
    assert passive("line", 0.6, 580).nf_db > 1.0


def test_ptat_scales_compression():
    figures = worked()
    figures["ptat"] = 2.0
    shift = corner_budget(figures).ip1db_dbm - corner_budget(worked()).ip1db_dbm
    assert shift == pytest.approx(20 * 0.30103, abs=1e-3)


def test_command_line():
    result = run(CASES / "tt.txt")
    assert result.returncode == 0, result.stderr
    assert "Corner tt" in result.stdout
    for number in ("13.80", "14.60", "-13.61"):
        assert number in result.stdout


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "name = number"),
    ("missing.txt", "missing ft2_ghz"),
    ("absent.txt", "cannot be read"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / "tt.txt", CASES / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_read_figures_refusals(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text("# comment\n\na = 1\nb = nan\n")
    with pytest.raises(FiguresError, match="finite"):
        read_figures(path)
    path.write_text("a = 1\na = 2\n")
    with pytest.raises(FiguresError, match="twice"):
        read_figures(path)
    path.write_text("  # indented comment\na = 1.5e3\n")
    assert read_figures(path, ["a"]) == {"a": 1500.0}
