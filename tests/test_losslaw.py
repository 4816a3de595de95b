# =============================================================================
# test_losslaw.py  Q of the match cell's lumped elements in ngspice
# =============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MATCH = ROOT / "cells" / "yerdar_match.spice"

BOLTZMANN = 1.380649e-23
TEMP_K = 300.15
Q_TARGET = 15
F_CAP = 76.5e9
FREQUENCIES = {"20g": 20e9, "76g": 76.5e9, "120g": 120e9}

# Port order: RFIN RFI E1 C1 VC1 I2 E2 C2 VC2 RFO RFOUT VSS. A port named "0"
# is grounded and a port named "open" is left unconnected. Each probed node
# then sees one element alone.
TERMINATIONS = {
    "shunt": ["rfin", "open", "e1", "c1", "0", "open", "e2", "c2", "0", "open", "rfout", "0"],
    "series": ["0", "rfi", "e1", "0", "vc1", "i2", "e2", "c2", "0", "rfo", "0", "0"],
}
ELEMENTS = {
    "input_stub": ("shunt", "rfin", "c"),
    "emitter_coil": ("shunt", "e1", "l"),
    "emitter2_coil": ("shunt", "e2", "l"),
    "choke1": ("shunt", "c1", "l"),
    "choke2": ("shunt", "c2", "l"),
    "output_stub": ("shunt", "rfout", "c"),
    "input_line": ("series", "rfi", "l"),
    "interstage_coil": ("series", "i2", "l"),
    "output_line": ("series", "rfo", "l"),
}
# fq sizes the loss in AC, fdc in DC (0 takes fq)
SIZINGS = {"at20g": (20e9, 0), "fixed": (76.5e9, 0), "at120g": (120e9, 0),
           "split": (20e9, 76.5e9)}
DC_PROBE_A = 1e-3

LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


def deck():
    lines = ["Yerdar match cell loss law", f".include {MATCH}", ""]
    for sizing, (fq, fdc) in SIZINGS.items():
        for termination, ports in TERMINATIONS.items():
            instance = f"{termination}_{sizing}"
            nodes = []
            for index, port in enumerate(ports):
                if port == "open":
                    nodes.append(f"open{index}_{instance}")
                elif port == "0":
                    nodes.append("0")
                else:
                    nodes.append(f"{port}_{instance}")
            lines.append(f"x{instance} {' '.join(nodes)} yerdar_match fq={fq:g} fdc={fdc:g}")

    # one 1 A probe into every isolated element
    for sizing in SIZINGS:
        for element, (termination, port, _) in ELEMENTS.items():
            probe = f"{port}_{termination}_{sizing}"
            lines.append(f"i{element}_{sizing} 0 {probe} dc {DC_PROBE_A:g} ac 1")

    # DC resistance of each coil, then impedance of each element at each frequency
    controls = [".control", "set num_threads=1", "op"]
    for sizing in SIZINGS:
        for element, (termination, port, kind) in ELEMENTS.items():
            if kind == "l":
                probe = f"{port}_{termination}_{sizing}"
                name = f"dc_{element}_{sizing}"
                controls += [f"let {name} = v({probe})", f'echo "{name} = $&{name}"']
    for label, frequency in FREQUENCIES.items():
        controls.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for sizing in SIZINGS:
            for element, (termination, port, _) in ELEMENTS.items():
                probe = f"{port}_{termination}_{sizing}"
                name = f"{element}_{sizing}_{label}"
                controls += [f"let re_{name} = real(v({probe}))",
                             f"let im_{name} = imag(v({probe}))",
                             f'echo "re_{name} = $&re_{name}"',
                             f'echo "im_{name} = $&im_{name}"']

    # output noise at each probe with the losses sized at 76.5 GHz
    for element, (termination, port, _) in ELEMENTS.items():
        probe = f"{port}_{termination}_fixed"
        name = f"noise_{element}"
        controls += [f"noise v({probe}) i{element}_fixed lin 1 76.5e9 76.5e9",
                     f"let {name} = onoise_spectrum",
                     f'echo "{name} = $&{name}"']
    controls += [".endc", ".end"]
    return "\n".join(lines + [""] + controls) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert MATCH.is_file(), f"{MATCH} is missing"
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("losslaw")
    (folder / "losslaw.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "losslaw.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr, result.stdout + result.stderr

    values = {}
    for line in result.stdout.splitlines():
        match = LINE.fullmatch(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def quality(figures, element, sizing, label):
    name = f"{element}_{sizing}_{label}"
    assert f"re_{name}" in figures and f"im_{name}" in figures, f"{name} was not printed"
    resistance, reactance = figures[f"re_{name}"], figures[f"im_{name}"]
    kind = ELEMENTS[element][2]
    assert resistance > 0
    assert reactance > 0 if kind == "l" else reactance < 0, f"{name} has the wrong sign"
    # the shunt C's loss gives Z = 1 / (j w C + G), so |X| / R = w C / G again
    return abs(reactance) / resistance


# loss sized at fq, capped at 76.5 GHz
@pytest.mark.parametrize("element", ELEMENTS)
@pytest.mark.parametrize("sizing, label", [("at20g", "20g"), ("fixed", "76g"), ("split", "20g")])
def test_q_is_15_at_fq(figures, element, sizing, label):
    assert quality(figures, element, sizing, label) == pytest.approx(Q_TARGET, rel=0.01)


@pytest.mark.parametrize("element", ELEMENTS)
def test_q_rises_above_fq(figures, element):
    q = quality(figures, element, "at20g", "76g")
    assert q > Q_TARGET * 1.2
    assert q == pytest.approx(Q_TARGET * 76.5e9 / 20e9, rel=0.01)


@pytest.mark.parametrize("element", ELEMENTS)
def test_q_capped_at_76g(figures, element):
    assert quality(figures, element, "at120g", "76g") == pytest.approx(Q_TARGET, rel=0.01)
    assert quality(figures, element, "at120g", "120g") == pytest.approx(
        Q_TARGET * 120e9 / F_CAP, rel=0.01)


# DC resistance of each coil follows fdc, and fq when fdc is 0
@pytest.mark.parametrize("element", [name for name, entry in ELEMENTS.items() if entry[2] == "l"])
@pytest.mark.parametrize("sizing, frequency", [("split", 76.5e9), ("at20g", 20e9), ("fixed", 76.5e9)])
def test_dc_resistance(figures, element, sizing, frequency):
    resistance = figures[f"dc_{element}_{sizing}"] / DC_PROBE_A
    # the coil's AC impedance at fq gives its inductance: X = 15 R_ac
    inductance = figures[f"im_{element}_fixed_76g"] / (2 * math.pi * 76.5e9)
    assert resistance == pytest.approx(2 * math.pi * frequency * inductance / Q_TARGET, rel=0.01)


@pytest.mark.parametrize("element", ELEMENTS)
def test_fixed_loss_is_noisy(figures, element):
    # Nyquist: an open probe node of a passive one-port shows 4 k T Re(Z)
    resistance = figures[f"re_{element}_fixed_76g"]
    expected = math.sqrt(4 * BOLTZMANN * TEMP_K * resistance)
    assert figures[f"noise_{element}"] > 0
    assert figures[f"noise_{element}"] == pytest.approx(expected, rel=0.02)
