# =============================================================================
# test_join.py  N-port joined with lumped elements against ngspice
# =============================================================================
# The known answer is ngspice's own two-port of the whole circuit, so ngspice
# must be on the machine. A missing tool fails the case.

import shutil
from pathlib import Path

import numpy as np
import pytest

from yerdar.core_ports import PORTS, deck, read_matrix, simulate
from yerdar.join import JoinError, check_lna, join, lumped
from yerdar.touchstone import write_snp

ROOT = Path(__file__).resolve().parent.parent

# The inner 3-port, from n1, n2 and n3 to ground
INNER = ["r1  n1  n2  30",
         "r2  n2  0   100",
         "c1  n2  n3  100f",
         "l1  n3  nx  60p",
         "r3  nx  0   20"]

# The outer cell, with a loss that follows fq in AC as the match cell's do
OUTER = """.subckt outer A B N1 N2 N3 VSS fq=76.5e9
.param l_a  = 80p
.param c_b  = 60f
la   a    ax   {l_a}
ra   ax   n1   {1.0}
+              ac={6.283185307179586*fq*l_a/15}
cb   b    vss  {c_b}
rb   b    n3   12
cm   n2   vss  40f
.ends outer
"""

POINTS = 76


def ngspice(folder, name, circuit, nodes):
    assert shutil.which("ngspice"), "ngspice is not on the PATH, so the join cannot be checked"
    text = deck(name, [folder / "outer.spice"], circuit, nodes, [], f"{name}.txt", points=POINTS)
    simulate(folder, f"{name}.sp", text, f"{name}.txt")
    return read_matrix(folder / f"{name}.txt", len(nodes), POINTS)


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "outer.spice").write_text(OUTER)
    return tmp_path


#------------------------------------------------------------------------------
# Known circuit
#------------------------------------------------------------------------------

def test_join_equals_whole_circuit(folder):
    freq, inner = ngspice(folder, "inner", INNER, ["n1", "n2", "n3"])
    whole_freq, whole = ngspice(folder, "whole", INNER + ["xouter  a  b  n1  n2  n3  0  outer  fq=10e9"],
                                ["a", "b"])
    assert whole_freq == pytest.approx(freq)

    elements = lumped(folder / "outer.spice", "outer", {"fq": 10e9})
    joined = join(freq, inner, 50.0, ["n1", "n2", "n3"], elements, ["a", "b"])
    assert np.abs(joined - whole).max() < 1e-5

    # the resistor's ac= value at 10 GHz, not its DC value of 1 ohm
    resistors = {(first, second): value for kind, first, second, value in elements if kind == "r"}
    assert resistors[("ax", "n1")] == pytest.approx(2 * np.pi * 10e9 * 80e-12 / 15)
    assert resistors[("b", "n3")] == 12.0


def test_ports_in_the_wrong_order(folder):
    freq, inner = ngspice(folder, "inner", INNER, ["n1", "n2", "n3"])
    elements = lumped(folder / "outer.spice", "outer", {"fq": 10e9})
    straight = join(freq, inner, 50.0, ["n1", "n2", "n3"], elements, ["a", "b"])
    swapped = join(freq, inner, 50.0, ["n3", "n2", "n1"], elements, ["a", "b"])
    assert np.abs(straight - swapped).max() > 0.05


@pytest.mark.parametrize("text, overrides, message", [
    (OUTER.replace("cm   n2   vss  40f", "vm   n2   vss  1"), {}, "no two-node R, L or C"),
    (OUTER.replace("cm   n2   vss  40f", "cm   n2   vss  {-40f}"), {}, "not positive"),
    (OUTER, {"fx": 1e9}, "no parameter fx"),
    (OUTER.replace(".subckt outer", ".subckt other"), {}, "no subcircuit outer"),
])
def test_lumped_refused(tmp_path, text, overrides, message):
    path = tmp_path / "outer.spice"
    path.write_text(text)
    with pytest.raises(JoinError, match=message):
        lumped(path, "outer", overrides)


def test_join_needs_every_node(folder):
    freq = np.array([1e9])
    elements = lumped(folder / "outer.spice", "outer")
    with pytest.raises(JoinError, match="do not reach n4"):
        join(freq, np.zeros((1, 3, 3)), 50.0, ["n1", "n2", "n4"], elements, ["a", "b"])
    with pytest.raises(JoinError, match="3 port names for a 2-port"):
        join(freq, np.zeros((1, 2, 2)), 50.0, ["n1", "n2", "n3"], elements, ["a", "b"])


#------------------------------------------------------------------------------
# Core and match cell
#------------------------------------------------------------------------------

def resistive_core(freq):
    """A 9-port of unequal resistors from each port to ground and along the chain."""
    ports = len(PORTS)
    y = np.zeros((ports, ports))
    for index in range(ports):
        y[index, index] += 1 / (40.0 + 7 * index)
        if index:
            conductance = 1 / (90.0 + 11 * index)
            y[index, index] += conductance
            y[index - 1, index - 1] += conductance
            y[index, index - 1] -= conductance
            y[index - 1, index] -= conductance
    identity = np.eye(ports)
    s = (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)
    return np.repeat(s[None], len(freq), axis=0)


def test_core_in_match_cell(tmp_path):
    freq = np.linspace(70e9, 82e9, 7)
    core = resistive_core(freq)
    elements = lumped(ROOT / "cells" / "yerdar_match.spice", "yerdar_match",
                      {"fq": 76.5e9, "fdc": 76.5e9})
    lna = join(freq, core, 50.0, PORTS, elements, ["RFIN", "RFOUT"])
    write_snp(tmp_path / "core.s9p", freq, core)
    write_snp(tmp_path / "lna.s2p", freq, lna)
    assert check_lna(tmp_path / "core.s9p", tmp_path / "lna.s2p", ROOT) < 1e-9

    # C2 and RFO of the core swapped in the file
    order = list(range(len(PORTS)))
    order[6], order[7] = 7, 6
    write_snp(tmp_path / "swapped.s9p", freq, core[:, order][:, :, order])
    assert check_lna(tmp_path / "swapped.s9p", tmp_path / "lna.s2p", ROOT) > 1e-3

    write_snp(tmp_path / "short.s2p", freq[:-1], lna[:-1])
    with pytest.raises(JoinError, match="different frequencies"):
        check_lna(tmp_path / "core.s9p", tmp_path / "short.s2p", ROOT)
