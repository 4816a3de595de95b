# =============================================================================
# test_lef.py  LEF abstract against the drawn core and bad layouts
# =============================================================================
# KLayout reads and writes every layout here, so it must be on the machine. A
# missing tool fails the case.

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from yerdar.spice_params import read_netlist

ROOT   = Path(__file__).resolve().parent.parent
COPIED = ("cells", "layout", "yerdar", "Makefile")
PORTS  = read_netlist(ROOT / "cells" / "yerdar_core.spice").subcircuits["yerdar_core"].ports

# Run under KLayout: each label, the cell's box, and per metal the area that
# the LEF's rectangles and the drawn metal do not share.
PROBE = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.cell("yerdar_core")
drawn = json.loads(open(shapes).read())
numbers = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
           "TopMetal1": 126, "TopMetal2": 134}
result = {"labels": {}, "box": [cell.dbbox().left, cell.dbbox().bottom,
                                cell.dbbox().right, cell.dbbox().top], "xor": {}}
for name, number in numbers.items():
    index = layout.find_layer(number, 25)
    if index is not None:
        for shape in cell.shapes(index).each():
            point = shape.text_dpos
            result["labels"][shape.text_string] = [name, point.x, point.y]
    index = layout.find_layer(number, 0)
    metal = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    abstract = pya.Region()
    for left, bottom, right, top in drawn.get(name, []):
        abstract.insert(pya.DBox(left, bottom, right, top).to_itype(layout.dbu))
    result["xor"][name] = (metal ^ abstract).area() * layout.dbu ** 2
open(out, "w").write(json.dumps(result))
"""

# Run under KLayout: for each case a small cell with a box and a label for
# each given port.
SYNTHETIC = """
import json
import pya

for gds, shapes in json.loads(open(cases).read()).items():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("yerdar_core")
    for name, layer, box, point in shapes:
        cell.shapes(layout.layer(layer, 0)).insert(pya.DBox(*box))
        if name:
            cell.shapes(layout.layer(layer, 25)).insert(pya.DText(name, *point))
    layout.write(gds)
"""


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH, so the LEF cannot be checked"
    return path


def klayout(script, folder, **values):
    path = folder / "script.py"
    path.write_text(script)
    command = [tool("klayout"), "-zz", "-r", str(path)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def write_lef(folder, gds):
    out = folder / "out.lef"
    run = subprocess.run([tool("klayout"), "-zz", "-r", str(ROOT / "layout" / "lef.py"),
                          "-rd", f"gds={gds}", "-rd", f"out={out}"],
                         capture_output=True, text=True)
    return run, out


def read_lef(path):
    """Pins with their direction, use, layer and rectangles, the obstructions and the header."""
    lef = {"pins": {}, "obs": {}, "order": []}
    pin = section = layer = None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key in ("ORIGIN", "SIZE", "FOREIGN", "CLASS"):
            lef[key] = words[1:]
        elif key == "PIN":
            pin = words[1]
            lef["order"].append(pin)
            lef["pins"][pin] = {"rects": []}
            section = "pin"
        elif key in ("DIRECTION", "USE") and section == "pin":
            lef["pins"][pin][key] = words[1]
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = words[1]
            if section == "pin":
                lef["pins"][pin]["layer"] = layer
        elif key == "RECT":
            rect = [float(word) for word in words[1:5]]
            if section == "pin":
                lef["pins"][pin]["rects"].append(rect)
            else:
                lef["obs"].setdefault(layer, []).append(rect)
        elif key == "POLYGON":
            raise AssertionError("the core is rectilinear, so every shape must be a RECT")
        elif key == "END" and len(words) == 2 and words[1] == pin:
            section = None
    return lef


def inside(point, rect):
    x, y = point
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


#------------------------------------------------------------------------------
# Drawn core
#------------------------------------------------------------------------------

def test_core_abstract(tmp_path):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tmp_path / name)
    run = subprocess.run([tool("make"), "lef"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    gds = tmp_path / "build" / "layout" / "yerdar_core.gds"
    lef = read_lef(tmp_path / "build" / "lef" / "yerdar_core.lef")

    shapes = {}
    for pin in lef["pins"].values():
        shapes.setdefault(pin["layer"], []).extend(pin["rects"])
    for layer, rects in lef["obs"].items():
        shapes.setdefault(layer, []).extend(rects)
    (tmp_path / "shapes.json").write_text(json.dumps(shapes))
    run = klayout(PROBE, tmp_path, gds=gds, shapes=tmp_path / "shapes.json",
                  out=tmp_path / "probe.json")
    assert run.returncode == 0, run.stderr
    probe = json.loads((tmp_path / "probe.json").read_text())

    # the schematic's ports, in its order, each on its own label
    assert lef["order"] == PORTS
    assert sorted(probe["labels"]) == sorted(PORTS)
    for name, pin in lef["pins"].items():
        layer, x, y = probe["labels"][name]
        assert pin["layer"] == layer
        assert any(inside((x, y), rect) for rect in pin["rects"]), name
    assert lef["pins"]["VDD"]["USE"] == "POWER" and lef["pins"]["VSS"]["USE"] == "GROUND"
    assert lef["pins"]["RFI"]["DIRECTION"] == "INPUT" and lef["pins"]["RFO"]["DIRECTION"] == "OUTPUT"

    # the cell's box, with its lower left corner at the origin
    left, bottom, right, top = probe["box"]
    assert [float(value) for value in lef["ORIGIN"]] == pytest.approx([-left, -bottom])
    assert float(lef["SIZE"][0]) == pytest.approx(right - left)
    assert float(lef["SIZE"][2]) == pytest.approx(top - bottom)
    assert lef["CLASS"] == ["BLOCK"]

    # pins and obstructions cover every metal exactly, and nothing else
    assert probe["xor"] == {layer: pytest.approx(0.0, abs=1e-6) for layer in probe["xor"]}
    for name, pin in lef["pins"].items():
        for rect in lef["obs"].get(pin["layer"], []):
            for own in pin["rects"]:
                overlap = (min(rect[2], own[2]) - max(rect[0], own[0]),
                           min(rect[3], own[3]) - max(rect[1], own[1]))
                assert min(overlap) <= 0, f"an obstruction overlaps pin {name}"


#------------------------------------------------------------------------------
# Small layouts
#------------------------------------------------------------------------------

def ports_in_a_row(layer=30):
    """A 2 by 2 um box and its label for every port, 5 um apart."""
    return [[name, layer, [5 * index, 0, 5 * index + 2, 2], [5 * index + 1, 1]]
            for index, name in enumerate(PORTS)]


def changed(action, name):
    shapes = ports_in_a_row()
    index = PORTS.index(name) if name in PORTS else None
    if action == "good":
        shapes.append(["", 8, [0, 10, 80, 12], None])
    elif action == "drop":
        del shapes[index]
    elif action == "add":
        shapes.append([name, 30, [100, 0, 102, 2], [101, 1]])
    elif action == "lift":
        shapes[index][3] = [shapes[index][3][0], 20]
    elif action == "join":
        shapes.append(["", 30, [shapes[index][2][0], 0, shapes[index + 1][2][2], 2], None])
    elif action == "twice":
        shapes.append([name, 30, [100, 0, 102, 2], [101, 1]])
    return shapes


REFUSED = [
    ("drop EN", "ports without a label in the top cell: EN"),
    ("add TEST", "label TEST on Metal3 is no port"),
    ("lift IB2", "label IB2 on Metal3 sits on no Metal3"),
    ("join VDD", "share metal"),
    ("twice VSS", "port VSS is labelled twice"),
]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """The small layouts, all written in one KLayout run."""
    folder = tmp_path_factory.mktemp("small")
    cases = {str(folder / f"{change.replace(' ', '_')}.gds"): changed(*change.split())
             for change in ["good all"] + [change for change, _ in REFUSED]}
    (folder / "cases.json").write_text(json.dumps(cases))
    run = klayout(SYNTHETIC, folder, cases=folder / "cases.json")
    assert run.returncode == 0, run.stderr
    return folder


def test_small_layout(small, tmp_path):
    run, out = write_lef(tmp_path, small / "good_all.gds")
    assert run.returncode == 0, run.stderr
    lef = read_lef(out)
    assert lef["order"] == PORTS
    assert lef["pins"]["EN"]["rects"] == [[65.0, 0.0, 67.0, 2.0]]
    assert lef["pins"]["EN"]["layer"] == "Metal3"
    assert lef["obs"] == {"Metal1": [[0.0, 10.0, 80.0, 12.0]]}
    assert lef["SIZE"] == ["80", "BY", "12"]


@pytest.mark.parametrize("change, message", REFUSED)
def test_refused(small, tmp_path, change, message):
    run, out = write_lef(tmp_path, small / f"{change.replace(' ', '_')}.gds")
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()
