# =============================================================================
# test_xschem.py  xschem views against the SPICE cells
# =============================================================================
# xschem and ngspice must be on the machine. A missing tool fails the case.

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yerdar.spice_params import split_assignments

ROOT   = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH, so the xschem views cannot be checked"
    return path


def netlist(folder, schematic, subcircuit=False):
    """xschem's SPICE netlist of one schematic, written into folder."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    commands = "set undo_type memory" + ("; set top_is_subckt 1" if subcircuit else "")
    run = subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                          "--tcl", commands, "-o", str(folder), schematic],
                         cwd=XSCHEM, env=environment, capture_output=True, text=True, timeout=120)
    path = folder / Path(schematic).with_suffix(".spice").name
    assert run.returncode == 0, f"xschem stopped with {run.returncode}:\n{run.stdout}\n{run.stderr}"
    assert path.is_file(), f"xschem wrote no {path.name}"
    text = path.read_text()
    assert "IS MISSING" not in text, text
    return path, text


def statements(text):
    """Statements with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        card = line.split()[0].lower()
        if card == ".control":
            control = True
        elif card == ".endc":
            control = False
        elif not control:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports, defaults and instances of one .subckt in a netlist's text."""
    body, inside = None, False
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            head, defaults = split_assignments(line[len(".subckt"):], name)
            body = {"ports": [port.lower() for port in head[1:]],
                    "defaults": {key: str(value.text) for key, value in defaults},
                    "instances": {}}
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            head, parameters = split_assignments(line, name)
            body["instances"][head[0].lower()] = {
                "nets": [net.lower() for net in head[1:-1]],
                "model": head[-1].lower(),
                "parameters": {key: str(value.text) for key, value in parameters}}
    assert body, f"no .subckt {name} in the netlist"
    return body


def same_value(first, second):
    return re.sub(r"[{}\s]", "", first).lower() == re.sub(r"[{}\s]", "", second).lower()


def assert_same_subcircuit(drawn, written):
    assert drawn["ports"] == written["ports"]
    assert sorted(drawn["instances"]) == sorted(written["instances"])

    # ports keep their names, and every inner net maps to exactly one
    mapping = {port: port for port in written["ports"]}
    for name, instance in written["instances"].items():
        other = drawn["instances"][name]
        assert other["model"] == instance["model"], name
        assert len(other["nets"]) == len(instance["nets"]), name
        for position, (net, drawn_net) in enumerate(zip(instance["nets"], other["nets"])):
            expected = mapping.setdefault(net, drawn_net)
            assert drawn_net == expected, f"{name} pin {position + 1}: {drawn_net}, not {expected}"
        assert sorted(other["parameters"]) == sorted(instance["parameters"]), name
        for key, value in instance["parameters"].items():
            assert same_value(other["parameters"][key], value), f"{name} {key}"
    assert len(set(mapping.values())) == len(mapping), "two nets of the cell are one net in xschem"


def cell():
    return subcircuit((ROOT / "cells" / "yerdar_lna.spice").read_text(), "yerdar_lna")


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

def test_schematic_is_the_cell(tmp_path):
    _, text = netlist(tmp_path, "yerdar_lna.sch", subcircuit=True)
    assert_same_subcircuit(subcircuit(text, "yerdar_lna"), cell())

    # the leaf symbols place the cells' own subcircuits
    included = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    assert sorted(Path(path).resolve() for path in included) == sorted(
        (ROOT / "cells" / f"yerdar_{name}.spice").resolve() for name in ("core", "match"))


def test_symbol_passes_parameters(tmp_path):
    _, text = netlist(tmp_path, "yerdar_lna_tb.sch")
    drawn = subcircuit(text, "yerdar_lna")
    written = cell()
    assert_same_subcircuit(drawn, written)
    assert sorted(drawn["defaults"]) == sorted(written["defaults"]) == ["fdc", "fq"]
    for key, value in written["defaults"].items():
        assert same_value(drawn["defaults"][key], value), key


def test_bench_runs(tmp_path):
    path, _ = netlist(tmp_path, "yerdar_lna_tb.sch")
    home = tmp_path / "empty"
    home.mkdir()
    run = subprocess.run([tool("ngspice"), "-b", path.name], cwd=tmp_path,
                         env=dict(os.environ, HOME=str(home)),
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-3000:]
    printed = re.findall(r"^s21_db = (\S+)$", output, re.MULTILINE)
    assert len(printed) == 1, output[-3000:]
    s21 = float(printed[0])
    assert math.isfinite(s21)
    assert 8.0 < s21 < 20.0


def swap_collector_and_clamp(text):
    """Q1's collector and clamp 1's output labelled the other way round at the core."""
    text = text.replace("420 -40 460 -40 {lab=c1}", "420 -40 460 -40 {lab=vc1}")
    text = text.replace("420 -40 0 0 {name=l15 sig_type=std_logic lab=c1}",
                        "420 -40 0 0 {name=l15 sig_type=std_logic lab=vc1}")
    text = text.replace("420 0 460 0 {lab=vc1}", "420 0 460 0 {lab=c1}")
    return text.replace("420 0 0 0 {name=l16 sig_type=std_logic lab=vc1}",
                        "420 0 0 0 {name=l16 sig_type=std_logic lab=c1}")


@pytest.mark.parametrize("change", [
    swap_collector_and_clamp,
    lambda text: text.replace('fdc="\\{fdc\\}"', 'fdc="\\{fq\\}"'),
    lambda text: text.replace("{yerdar_core.sym}", "{nokit_core.sym}"),
], ids=["swapped nets", "parameter", "missing symbol"])
def test_changed_schematic_is_refused(tmp_path, change):
    original = (XSCHEM / "yerdar_lna.sch").read_text()
    changed = change(original)
    assert changed != original
    schematic = tmp_path / "yerdar_lna.sch"
    schematic.write_text(changed)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    run = subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                          "--tcl", "set undo_type memory; set top_is_subckt 1",
                          "-o", str(tmp_path / "out"), str(schematic)],
                         cwd=XSCHEM, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"),
                         capture_output=True, text=True, timeout=120)
    written = tmp_path / "out" / "yerdar_lna.spice"
    assert written.is_file(), run.stdout + run.stderr
    with pytest.raises(AssertionError):
        assert_same_subcircuit(subcircuit(written.read_text(), "yerdar_lna"), cell())
