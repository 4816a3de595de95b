# =============================================================================
# test_core_ports.py  N-port deck, ngspice .sp and Touchstone chain
# =============================================================================
# The chain runs ngspice on a small lumped 3-port, so ngspice must be on the
# machine. A missing tool fails the case.

import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

from yerdar.core_ports import (Feed, PortsError, deck, label_lna, read_matrix, simulate,
                               vector_names)
from yerdar.touchstone import TouchstoneError, read_s2p, read_snp, write_snp

ROOT = Path(__file__).resolve().parent.parent

# R1 from n1 to n2, R2 from n2 to ground, C1 from n2 to n3, L1 and R3 in
# series from n3 to ground
R1, R2, C1, L1, R3 = 30.0, 100.0, 100e-15, 60e-12, 20.0
CIRCUIT = [f"r1  n1  n2  {R1:g}",
           f"r2  n2  0   {R2:g}",
           f"c1  n2  n3  {C1:g}",
           f"l1  n3  nx  {L1:g}",
           f"r3  nx  0   {R3:g}"]

# one feed to ground with a DC resistance, one joining two ports
FEEDS = [Feed("bias", "n1", "0", 5.0), Feed("join", "n1", "n3")]

POINTS = 151


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def analytic(freq, order=("n1", "n2", "n3"), z0=50.0):
    """S of the 3-port from its nodal admittance matrix, ports in the given order."""
    index = {node: number for number, node in enumerate(order)}
    result = []
    for hz in freq:
        omega = 2 * np.pi * hz
        y = np.zeros((3, 3), dtype=complex)

        def branch(first, second, admittance):
            for node in (first, second):
                if node in index:
                    y[index[node], index[node]] += admittance
            if first in index and second in index:
                y[index[first], index[second]] -= admittance
                y[index[second], index[first]] -= admittance

        branch("n1", "n2", 1 / R1)
        branch("n2", "0", 1 / R2)
        branch("n2", "n3", 1j * omega * C1)
        branch("n3", "0", 1 / (R3 + 1j * omega * L1))
        identity = np.eye(3)
        result.append((identity - z0 * y) @ np.linalg.inv(identity + z0 * y))
    return np.array(result)


def run_chain(folder, nodes):
    assert shutil.which("ngspice"), "ngspice is not on the PATH, so the chain cannot run"
    text = deck("Known 3-port", [], CIRCUIT, nodes, FEEDS, "known.txt", points=POINTS)
    simulate(folder, "known.sp", text, "known.txt")
    freq, s = read_matrix(folder / "known.txt", len(nodes), POINTS)
    path = folder / "known.s3p"
    write_snp(path, freq, s, 50.0, ["known 3-port"])
    return freq, s, read_snp(path)


#------------------------------------------------------------------------------
# Known circuit through ngspice
#------------------------------------------------------------------------------

def test_known_three_port(tmp_path):
    freq, s, network = run_chain(tmp_path, ["n1", "n2", "n3"])
    assert freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(150e9)
    assert network.freq == pytest.approx(freq, rel=1e-11)
    assert network.z0 == 50.0
    assert np.abs(network.s - s).max() < 1e-9

    expected = analytic(freq)
    assert np.abs(network.s - expected).max() < 1e-5

    # a factor of 2 or a transposed matrix would not pass
    assert np.abs(expected[:, 0, 1] - expected[:, 1, 0]).max() < 1e-12
    assert np.abs(expected[:, 0, 0] - expected[:, 2, 2]).min() > 0.1
    assert np.abs(expected[:, 1, 0]).min() > 0.2


def test_swapped_ports(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _, _, straight = run_chain(first, ["n1", "n2", "n3"])
    _, _, swapped = run_chain(second, ["n3", "n1", "n2"])

    # port k of the second file is node order[k] of the first
    order = [2, 0, 1]
    permuted = straight.s[:, order][:, :, order]
    assert np.abs(swapped.s - permuted).max() < 1e-6
    assert np.abs(swapped.s - analytic(swapped.freq, ("n3", "n1", "n2"))).max() < 1e-5
    assert np.abs(swapped.s - straight.s).max() > 0.1


def test_feeds_carry_dc(tmp_path):
    text = deck("Known 3-port", [], CIRCUIT + ["ibias  0  n1  1m"], ["n1", "n2", "n3"], FEEDS,
                "known.txt", probes={"v_n1": "v(n1)"}, points=3)
    log = simulate(tmp_path, "known.sp", text, "known.txt")

    # 1 mA into n1 sees 5 ohm to ground in parallel with R1 + R2, and with
    # n3 joined to n1, R3 too
    load = 1 / (1 / 5.0 + 1 / (R1 + R2) + 1 / R3)
    printed = [line for line in log.splitlines() if line.startswith("v_n1 = ")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(1e-3 * load, rel=1e-6)


#------------------------------------------------------------------------------
# ngspice's result file
#------------------------------------------------------------------------------

def wrdata(path, ports, rows, header=None):
    names = header or ["frequency"] + vector_names(ports)
    lines = [" ".join(names)]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_matrix_layout(tmp_path):
    # S(row, column) = row + column / 10 in the real part, -row in the imaginary
    row = [1e9]
    for first in range(1, 3):
        for second in range(1, 3):
            row += [first + second / 10, -first]
    freq, s = read_matrix(wrdata(tmp_path / "m.txt", 2, [row]), 2, 1)
    assert freq == pytest.approx([1e9])
    assert s[0] == pytest.approx(np.array([[1.1 - 1j, 1.2 - 1j], [2.1 - 2j, 2.2 - 2j]]))


@pytest.mark.parametrize("case, message", [
    ("short", "2 frequencies, 3 expected"),
    ("header", "does not name"),
    ("column", "columns"),
    ("word", "not a number"),
    ("nan", "non-finite"),
    ("empty", "empty"),
])
def test_matrix_refused(tmp_path, case, message):
    rows = [[hz] + [0.5] * 8 for hz in (1e9, 2e9, 3e9)]
    header = None
    if case == "short":
        rows = rows[:2]
    elif case == "header":
        header = ["frequency"] + list(reversed(vector_names(2)))
    elif case == "column":
        rows[1] = rows[1][:-1]
    elif case == "word":
        rows[1][3] = "x"
    elif case == "nan":
        rows[2][5] = "nan"
    path = wrdata(tmp_path / "m.txt", 2, rows, header)
    if case == "empty":
        path.write_text("")
    with pytest.raises(PortsError, match=message):
        read_matrix(path, 2, 3)


def test_failed_run_is_refused(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    text = deck("Broken 3-port", [], ["r1  n1  n2  {missing}"], ["n1", "n2", "n3"], [],
                "known.txt", points=3)
    with pytest.raises(PortsError):
        simulate(tmp_path, "broken.sp", text, "known.txt")


#------------------------------------------------------------------------------
# Corners and the LNA's own file
#------------------------------------------------------------------------------

def test_corners_follow_signoff():
    locked = tomllib.loads((ROOT / "signoff" / "yerdar.limits.toml").read_text())["corner"]
    views = tomllib.loads((ROOT / "benches" / "touchstone.toml").read_text())["corner"]
    assert views == locked


def test_lna_label(tmp_path):
    freq = np.linspace(70e9, 82e9, 121)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.1, 4 - 2j, 0.01j, -0.2
    source = tmp_path / "sp_fixed.s2p"
    write_snp(source, freq, s)
    out = tmp_path / "yerdar_lna_tt.s2p"
    label_lna(source, out, "tt")

    text = out.read_text()
    assert "Valid from 72 to 81 GHz only" in text
    assert "corner tt" in text
    network = read_s2p(out)
    assert network.freq == pytest.approx(freq)
    assert np.abs(network.s - s).max() < 1e-9
    assert np.abs(skrf.Network(str(out)).s - s).max() < 1e-9


def test_lna_label_needs_the_band(tmp_path):
    source = ROOT / "tests" / "cases" / "touchstone" / "ngspice_sample.s2p"
    with pytest.raises(TouchstoneError, match="ends at"):
        label_lna(source, tmp_path / "yerdar_lna_tt.s2p", "tt")
    assert not (tmp_path / "yerdar_lna_tt.s2p").exists()
