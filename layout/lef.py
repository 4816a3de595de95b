#==============================================================================
# lef.py  LEF abstract of the drawn Yerdar core
#==============================================================================
# Run as: klayout -zz -r layout/lef.py -rd gds=build/layout/yerdar_core.gds
#         -rd out=build/lef/yerdar_core.lef
# Coordinates stay those of the GDS, and ORIGIN moves the lower left corner of
# the cell's box to 0 0.

import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

# KLayout runs its own Python, which has no installed copy of the package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yerdar.spice_params import read_netlist  # noqa: E402

CELL = "yerdar_core"

#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------

METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
TEXT    = 25

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

PORTS = {
    "RFI": ("INPUT",  "ANALOG"),
    "E1":  ("INOUT",  "ANALOG"),
    "C1":  ("OUTPUT", "ANALOG"),
    "VC1": ("OUTPUT", "ANALOG"),
    "I2":  ("INPUT",  "ANALOG"),
    "E2":  ("INOUT",  "ANALOG"),
    "C2":  ("OUTPUT", "ANALOG"),
    "RFO": ("OUTPUT", "ANALOG"),
    "VC2": ("OUTPUT", "ANALOG"),
    "VDD": ("INOUT",  "POWER"),
    "VSS": ("INOUT",  "GROUND"),
    "IB1": ("INPUT",  "ANALOG"),
    "IB2": ("INPUT",  "ANALOG"),
    "EN":  ("INPUT",  "SIGNAL"),
}


class LefError(Exception):
    pass


def schematic_ports(path):
    return read_netlist(path).subcircuits[CELL.lower()].ports


#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

def metal(layout, cell, name):
    index = layout.find_layer(METALS[name], DRAWING)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """(name, layer, point) of every text on a metal's label layer in the top cell."""
    found = []
    for name, number in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, name, shape.text_pos))
    return found


def pin_shapes(metals, ports, found):
    """Each port's layer and the merged metal under its label."""
    pins = {}
    for name, layer, point in found:
        if name not in ports:
            raise LefError(f"label {name} on {layer} is no port of {CELL}")
        if name in pins:
            raise LefError(f"port {name} is labelled twice")
        probe = pya.Region(pya.Box(point - pya.Vector(1, 1), point + pya.Vector(1, 1)))
        shape = metals[layer].interacting(probe)
        if shape.is_empty():
            raise LefError(f"label {name} on {layer} sits on no {layer}")
        pins[name] = (layer, shape)

    missing = [name for name in ports if name not in pins]
    if missing:
        raise LefError(f"ports without a label in the top cell: {' '.join(missing)}")

    # Two labels on one piece of metal are a short.
    for name, (layer, shape) in pins.items():
        for other, (other_layer, other_shape) in pins.items():
            if other != name and other_layer == layer and not (shape & other_shape).is_empty():
                raise LefError(f"ports {name} and {other} share metal on {layer}")
    return pins


#------------------------------------------------------------------------------
# Writing
#------------------------------------------------------------------------------

def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(region, dbu, indent):
    """RECT and POLYGON statements of a region, with rectangles where they fit."""
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(number(v * dbu) for v in corners)} ;")
            continue
        if polygon.is_rectilinear():
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(number(v * dbu) for v in corners)} ;")
            continue
        for part in polygon.decompose_convex():
            points = " ".join(f"{number(p.x * dbu)} {number(p.y * dbu)}" for p in part.each_point())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(gds, out, schematic):
    layout = pya.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        raise LefError(f"{gds} holds no cell {CELL}")
    cell = layout.cell(CELL)
    dbu = layout.dbu

    ports = schematic_ports(schematic)
    unknown = [name for name in ports if name not in PORTS]
    if unknown:
        raise LefError(f"no direction and use are given for port {' '.join(unknown)}")

    metals = {name: metal(layout, cell, name) for name in METALS}
    pins = pin_shapes(metals, ports, labels(layout, cell))
    box = cell.bbox()

    lines = [f"# {Path(out).name} written by layout/lef.py from {Path(gds).name}",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {CELL}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {number(-box.left * dbu)} {number(-box.bottom * dbu)} ;",
             f"  FOREIGN {CELL} {number(box.left * dbu)} {number(box.bottom * dbu)} ;",
             f"  SIZE {number(box.width() * dbu)} BY {number(box.height() * dbu)} ;",
             "  SYMMETRY X Y ;"]

    for name in ports:
        direction, use = PORTS[name]
        layer, shape = pins[name]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;"]
        lines += ["    PORT",
                  f"      LAYER {layer} ;"]
        lines += geometry(shape, dbu, "        ")
        lines += ["    END",
                  f"  END {name}"]

    # Every metal that no pin holds is an obstruction.
    lines.append("  OBS")
    for layer, region in metals.items():
        rest = region.dup()
        for pin_layer, shape in pins.values():
            if pin_layer == layer:
                rest -= shape
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += geometry(rest, dbu, "      ")
    lines += ["  END",
              f"END {CELL}",
              "",
              "END LIBRARY",
              ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

GDS = globals().get("gds", "build/layout/yerdar_core.gds")
OUT = globals().get("out", "build/lef/yerdar_core.lef")
SCHEMATIC = globals().get("schematic", str(ROOT / "cells" / "yerdar_core.spice"))

if __name__ == "__main__":
    Path(OUT).unlink(missing_ok=True)
    try:
        write_lef(GDS, OUT, SCHEMATIC)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
