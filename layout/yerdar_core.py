#==============================================================================
# yerdar_core.py  Layout of the Yerdar LNA core
#==============================================================================
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
#         klayout -zz -r layout/yerdar_core.py -rd out=build/layout/yerdar_core.gds
# Coordinates are in um. Every device is a PCell of SG13_dev, created one at a
# time, and every wire is drawn below by hand. Every size is read from the
# cells, and a size that the floor plan cannot hold stops the script before
# anything is written.

import sys
from pathlib import Path

import pya

# KLayout runs its own Python, which has no installed copy of the package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yerdar.spice_params import read_netlist  # noqa: E402

OUT = globals().get("out", "build/layout/yerdar_core.gds")

# A stale layout would be extracted as if it were new.
Path(OUT).unlink(missing_ok=True)

#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
        "TopMetal2": (134, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
         "TopMetal2"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("yerdar_core")


def layer(name):
    return layout.layer(*LAYERS[name])


#------------------------------------------------------------------------------
# Sizes from the cells
#------------------------------------------------------------------------------

CELLS = read_netlist(ROOT / "cells" / "yerdar_core.spice")
CORE = CELLS.scope("yerdar_core")


class LayoutError(Exception):
    pass


def microns(value):
    """A size in m as um, without the float noise of the SPICE scale."""
    return round(value * 1e6, 6)


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    """PCell parameter for a size in um, on the 5 nm grid."""
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


def model(device, *names):
    if device.model not in names:
        raise LayoutError(f"{device.name} is a {device.model}, but the layout draws "
                          f"it as {' or '.join(names)} only")


def fixed(device, key, value):
    """A size in um that the floor plan is drawn for, and only that one."""
    size = microns(device[key])
    if abs(size - value) > 1e-6:
        raise LayoutError(f"{device.name} has {key} = {size:g} um, but the layout "
                          f"is drawn for {value:g} um only")
    return size


def fixed_count(device, key, value):
    """A finger or emitter count that the floor plan is drawn for."""
    number = device.get(key, 1)
    if number != value:
        raise LayoutError(f"{device.name} has {key} = {number:g}, but the layout "
                          f"is drawn for {value} only")
    return value


def within(name, value, low, high):
    """A size in um that the floor plan holds over a range."""
    if not low - 1e-6 <= value <= high + 1e-6:
        raise LayoutError(f"{name} is {value:g} um, but the floor plan holds "
                          f"{low:g} to {high:g} um")
    return value


def mim_size(device, low, high):
    """Width and length of a cap_cmim in um, each checked against its room."""
    model(device, "cap_cmim")
    width = within(f"{device.name} w", snap(microns(device["w"])), low[0], high[0])
    length = within(f"{device.name} l", snap(microns(device["l"])), low[1], high[1])
    return width, length


#------------------------------------------------------------------------------
# Primitives
#------------------------------------------------------------------------------

def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def device(name, x, y, rotation=0, mirror=False, **params):
    """Place one SG13_dev PCell with its origin at (x, y); returns the instance."""
    cell = pcell(name, **params)
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(name)).insert(box)
    return box


def vias(bottom, upper, x1, y1, x2, y2):
    """Fill a box with the kit's via stack from one metal to another."""
    low = STACK.index(bottom)
    high = STACK.index(upper)
    width, height = abs(x2 - x1), abs(y2 - y1)
    pitch = 0.84 if upper == "TopMetal1" and low == high - 1 else 0.41
    columns = max(1, int((width - 0.29) / pitch) + 1)
    rows = max(1, int((height - 0.29) / pitch) + 1)
    params = {"b_layer": bottom, "t_layer": upper,
              "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": max(1, int((width - 1.26) / 0.84) + 1),
              "vt1_rows": max(1, int((height - 1.26) / 0.84) + 1),
              "vt2_columns": max(1, int((width - 1.9) / 1.96) + 1),
              "vt2_rows": max(1, int((height - 1.9) / 1.96) + 1)}
    cell = layout.create_cell("via_stack", "SG13_dev", params)

    # The stack is symmetric about its origin, so a centre on the 5 nm grid
    # keeps every edge on it.
    centre = pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.insert(pya.DCellInstArray(cell.cell_index(), centre))


def stack(bottom, upper, x1, y1, x2, y2):
    """Via stack that stays inside its box on every layer."""
    # The via_stack PCell widens the column pitch from 0.41 to 0.48 um once an
    # array has at least four rows and four columns, while vias() counts on
    # 0.41 um, so a wide box would overflow. The width handed to vias() is
    # the one that gives the column count that really fits.
    width, height = abs(x2 - x1), abs(y2 - y1)
    rows = max(1, int((height - 0.29) / 0.41 + 1e-6) + 1)
    columns = max(1, int((width - 0.29) / 0.41 + 1e-6) + 1)
    if rows >= 4 and columns >= 4:
        columns = max(3, int((width - 0.29) / 0.48 + 1e-6) + 1)
    fitted = 0.29 + (columns - 1) * 0.41 + 0.001
    centre = (x1 + x2) / 2
    vias(bottom, upper, centre - fitted / 2, y1, centre + fitted / 2, y2)


def poly_contact(x, y):
    """One gate contact from GatPoly to Metal1 centred at (x, y)."""
    params = {"b_layer": "GatPoly", "t_layer": "Metal1",
              "vn_columns": 1, "vn_rows": 1}
    cell = layout.create_cell("via_stack", "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


def pins(cell, name="Metal1"):
    """Boxes of a PCell's pin shapes on one layer, in its own coordinates."""
    index = layout.layer(LAYERS[name][0], 2)
    shapes = cell.begin_shapes_rec(index)
    boxes = []
    while not shapes.at_end():
        boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return boxes


def pin(instance, name="Metal1"):
    """Boxes of a placed PCell's pin shapes on one layer, in top coordinates."""
    return [box.transformed(instance.dcplx_trans) for box in pins(instance.cell, name)]


#------------------------------------------------------------------------------
# Bias mirror
#------------------------------------------------------------------------------

def mirror(x0, y0, cell):
    """One yerdar_mirror, as the core places it, with XQREF's origin at (x0, y0)."""

    def box(name, x1, y1, x2, y2):
        return rect(name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def via(bottom, upper, x1, y1, x2, y2):
        stack(bottom, upper, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        for name in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
            box(name, x1, y1, x2, y2)

    def place(pcell, x, y, flip=False, rotation=0, **params):
        return device(pcell, x0 + x, y0 + y, rotation, flip, **params)

    # Devices the floor plan is drawn for
    for name in ("XQREF", "XQCOPY"):
        model(cell.device(name), "npn13g2")
        fixed_count(cell.device(name), "nx", 1)
    for name in ("XRREF", "XRB", "XRCOPY", "XREMIT", "XRX", "XRDLY"):
        model(cell.device(name), "rppd")
    for name in ("XRREF", "XRB", "XRCOPY", "XREMIT"):
        fixed(cell.device(name), "w", 1.0)
    fixed(cell.device("XRX"), "w", 200.0)
    fixed(cell.device("XRDLY"), "w", 0.5)
    for name, side in (("XCREF", 40.0), ("XCDLY", 26.0)):
        model(cell.device(name), "cap_cmim")
        fixed(cell.device(name), "w", side)
        fixed(cell.device(name), "l", side)
    off = cell.device("XMOFF")
    model(off, "sg13_hv_nmos")
    fixed(off, "w", 40.0)
    fixed(off, "l", 0.45)
    fixed_count(off, "ng", 8)
    pin_switch = cell.device("XMPIN")
    model(pin_switch, "sg13_hv_nmos")
    fixed(pin_switch, "l", 0.45)
    fixed_count(pin_switch, "ng", 10)
    wpin = snap(microns(pin_switch["w"]))
    within(cell.name("XMPIN") + " w / ng", wpin / 10, 2.0, 18.0)
    delay_widths = {}
    for name, pcell_name, widest in (("XNDLY", "sg13_hv_nmos", 1.5), ("XPDLY", "sg13_hv_pmos", 3.0)):
        model(cell.device(name), pcell_name)
        fixed(cell.device(name), "l", 0.45)
        delay_widths[name] = within(cell.name(name) + " w", snap(microns(cell.device(name)["w"])),
                                    0.5, widest)

    # Lengths in um, per segment, on a 10 nm grid. Off-grid PCells came out
    # of Magic 5 nm longer than their parallel twins, which then did not merge.
    def on_grid(length):
        return round(microns(length) * 100) / 100

    lref = cell.device("XRREF")["l"]
    segments = 3 if lref < 40e-6 else 5
    lbase = on_grid(cell.device("XRB")["l"])
    lref = on_grid(lref / segments)
    lemit = on_grid(cell.device("XREMIT")["l"])
    lx = on_grid(cell.device("XRX")["l"])
    lcopy = on_grid(cell.device("XRCOPY")["l"] / 4)
    ldelay = on_grid(cell.device("XRDLY")["l"] / 11)

    # RB, RREF, RCOPY and RDLY fold into the depth of the resistor row. RB
    # stops short of the VSS port, RREF's IB head short of the IB bus.
    within(f"{cell.name('XRB')} l", lbase, 1.0, 16.0)
    within(f"{cell.name('XRREF')} l / {segments}", lref, 1.0, 20.0)
    within(f"{cell.name('XRCOPY')} l / 4", lcopy, 1.0, 19.39)
    within(f"{cell.name('XRDLY')} l / 11", ldelay, 1.0, 17.87)

    # The kit's rppd is at least 0.5 um long (Rppd.e), so RX at 200 um wide
    # is at least 1.0 ohm. The PCell quietly draws a shorter one 0.5 um long.
    within(f"{cell.name('XRX')} l", lx, 0.5, 3.19)

    # Floor plan
    pitch = 6.3                      # QCOPY beside QREF, rings abutted
    ytop = -6.6                      # top of the resistor row
    head = (0.13, 0.43)              # rppd head above the body end
    ybus = (-27.3, -26.5)            # VSS bus on Metal2
    left = -3.35                     # left edge of the port column
    xdelay = 28.0
    xoff = 45.0

    # RX stripes between an IB bus above and a C bus below
    columns = 16 if lx < 2 else 14
    height = on_grid(cell.device("XRX")["w"] / columns)
    rxpitch = lx + 0.86 + 0.3
    xa = [3.5 + k * rxpitch for k in range(columns)]
    ibbus = (-31.3, -28.3)
    yb = ibbus[0] - 0.6 - height
    cbus = (yb - 3.6, yb - 0.6)

    ports = {}

    def port(name, x1, y1, x2, y2):
        box("Metal3", x1, y1, x2, y2)
        ports.setdefault(name, []).append(
            ("Metal3", pya.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2)))

    #--------------------------------------------------------------------------
    # Matched pair
    #--------------------------------------------------------------------------

    place("npn13G2", 0, 0, Nx=1)
    place("npn13G2", pitch, 0, Nx=1)

    # reference collector down to the C bus
    box("Metal1", 0.9, 1.01, 1.7, 1.25)
    box("Metal1", 1.2, cbus[0], 1.7, 1.25)

    # reference base to the BREF track
    box("Metal1", 0.4, -4.3, 0.9, -1.02)
    via("Metal1", "Metal3", 0.4, -4.3, 0.9, -3.8)

    # reference emitter down to the VSS bus
    box("Metal2", -0.9, ybus[0], -0.1, -0.7)

    # copy collector to FEED
    box("Metal1", pitch, 1.01, 11.9, 1.35)
    via("Metal1", "Metal3", 9.9, 0.0, 11.9, 2.0)
    port("FEED", 9.9, 0.0, 11.9, 2.0)

    # copy base to the BCOPY track
    box("Metal1", pitch - 0.9, -5.3, pitch - 0.4, -1.02)
    via("Metal1", "Metal3", pitch - 0.9, -5.3, pitch - 0.4, -4.8)

    # copy emitter straight down to REMIT
    box("Metal2", pitch + 0.3, ytop + head[0], pitch + 1.1, -0.7)

    #--------------------------------------------------------------------------
    # Resistor row
    #--------------------------------------------------------------------------

    # RB, BASE at the top
    place("rppd", -3.0, ytop - lbase, w="1u", l=um(lbase))
    box("Metal1", -3.3, ytop + head[0], -1.4, -4.65)
    via("Metal1", "Metal3", -3.3, -6.55, -1.4, -4.65)
    port("BASE", left, -6.6, left + 2.0, -4.6)

    # RB's far end to CREF's top plate, and on its own line to the C bus
    yrb = ytop - lbase
    ycap = (yrb - 2.6, yrb - 0.6)
    box("Metal1", -3.3, ycap[0], -1.4, yrb - head[0])
    vias("Metal1", "TopMetal1", x0 - 3.3, y0 + ycap[0], x0 - 1.4, y0 + ycap[1])

    # REMIT under the copy emitter
    xemit = pitch + 0.2
    place("rppd", xemit, ytop - lemit, w="1u", l=um(lemit))
    via("Metal1", "Metal2", xemit + 0.02, ytop + head[0], xemit + 0.98, ytop + head[1])
    yemit = ytop - lemit - head[1]
    box("Metal1", xemit + 0.02, ybus[0], xemit + 0.98, yemit + 0.3)
    via("Metal1", "Metal2", xemit + 0.02, ybus[0], xemit + 0.98, ybus[1])

    # RCOPY, both ends on top
    xcopy = 9.0
    place("rppd", xcopy, ytop, True, w="1u", l=um(lcopy),
          NumberOfSegments=4, SegmentConnection="Serial", SegmentSpacing="2u")
    box("Metal1", xcopy + 0.2, ytop + head[0], xcopy + 0.8, -4.8)
    via("Metal1", "Metal3", xcopy + 0.2, -5.3, xcopy + 0.8, -4.8)
    box("Metal3", pitch - 0.9, -5.3, xcopy + 0.8, -4.8)

    # RREF, BREF on top and IB at the bottom
    xref = xcopy + 8.0
    place("rppd", xref, ytop, True, w="1u", l=um(lref),
          NumberOfSegments=segments, SegmentConnection="Serial",
          SegmentSpacing="2u")

    # BREF track
    box("Metal1", xcopy + 6.02, ytop + head[0], xref + 0.98, ytop + head[1])
    box("Metal1", xref - 0.8, ytop + head[0], xref - 0.2, -3.8)
    via("Metal1", "Metal3", xref - 0.8, -4.3, xref - 0.2, -3.8)
    box("Metal3", 0.4, -4.3, xref - 0.2, -3.8)

    # RREF's IB end
    xib = xref + 2.0 * (segments - 1)
    yib = ytop - lref - head[1]

    #--------------------------------------------------------------------------
    # Enable delay
    #--------------------------------------------------------------------------

    # RDLY, ENB on top and DLY at the bottom
    place("rppd", xdelay, ytop, True, w="0.5u", l=um(ldelay),
          NumberOfSegments=11, SegmentConnection="Serial",
          SegmentSpacing="1.5u")
    box("Metal1", xdelay + 0.02, ytop + head[0], xdelay + 0.48, -2.3)
    via("Metal1", "Metal3", xdelay - 0.65, -4.1, xdelay + 1.15, -2.3)
    port("ENB", xdelay - 0.75, -4.2, xdelay + 1.25, -2.2)
    xdly = xdelay + 15.0
    ydly = ytop - ldelay - head[1]

    # XMOFF with its gate bar below
    yoff = ydly + 0.6
    place("nmosHV", xoff, yoff, w="40u", l="0.45u", ng=8)
    box("GatPoly", -1.0 + xoff, yoff - 0.6, 6.6 + xoff, yoff - 0.18)
    poly_contact(x0 + xoff - 0.6, y0 + yoff - 0.39)

    # DLY from RDLY to the gate and up to CDLY
    box("Metal1", xdly + 0.02, ydly, xoff - 0.4, ydly + 0.3)
    box("Metal1", xoff - 0.8, yoff - 0.55, xoff - 0.4, ydly + 0.3)
    via("Metal1", "Metal3", xdly + 0.02, ydly - 0.5, xdly + 0.98, ydly + 0.3)
    box("Metal3", xdly + 0.02, ydly - 0.5, xdly + 0.98, -3.0)
    vias("Metal3", "TopMetal1", x0 + xdly - 0.5, y0 - 4.1, x0 + xdly + 1.5, y0 - 2.1)

    # XMOFF sources to VSS, drains to IB
    strips = [xoff + 0.07 + 0.83 * k for k in range(9)]
    for k, x in enumerate(strips):
        if k % 2 == 0:
            box("Metal1", x, yoff - 1.3, x + 0.16, yoff)
        else:
            box("Metal1", x, yoff + 5.0, x + 0.16, yoff + 5.8)
    box("Metal1", strips[0], yoff - 1.3, strips[8] + 0.16, yoff - 1.0)
    box("Metal1", strips[1], yoff + 5.5, xoff + 7.9, yoff + 5.8)
    box("Metal1", xoff + 3.0, ybus[0], xoff + 4.0, yoff - 1.0)
    via("Metal1", "Metal2", xoff + 3.0, ybus[0], xoff + 4.0, ybus[1])
    via("Metal1", "Metal3", xoff + 7.1, yoff + 5.3, xoff + 7.9, yoff + 6.1)

    #--------------------------------------------------------------------------
    # Substrate ties and VSS bus
    #--------------------------------------------------------------------------

    box("Metal2", left, ybus[0], xoff + 4.0, ybus[1])
    via("Metal2", "Metal3", left + 0.1, ybus[0], left + 1.9, ybus[1])
    port("VSS", left, -27.7, left + 2.0, -25.7)

    place("ptap1", 2.4, -24.0, w="2u", l="15u")
    box("Metal1", 2.6, ybus[0], 4.2, -23.0)
    via("Metal1", "Metal5", 2.6, ybus[0] - 0.2, 4.2, ybus[1] + 0.2)

    place("ptap1", xoff + 8.6, yoff, w="1u", l="5u")
    box("Metal1", xoff + 8.6, ybus[0], xoff + 9.6, yoff + 1.0)
    box("Metal2", xoff + 4.0, ybus[0], xoff + 9.6, ybus[1])
    via("Metal1", "Metal5", xoff + 8.6, ybus[0] - 0.2, xoff + 9.6, ybus[1] + 0.2)

    #--------------------------------------------------------------------------
    # RX
    #--------------------------------------------------------------------------

    # RX is only 1.3 to 4.5 ohm, so a long thin head strap would add a large
    # share of it. It is drawn as short vertical stripes in parallel (200 um
    # in all) between bands that alternate C and IB, each band strapped on
    # Metal1 to Metal3 into a 3 um bus. RB senses the C bus on its own line,
    # because the collector line drops several mV at 1.5 mA.
    for x in xa:
        place("rppd", x + lx, yb, rotation=90, w=um(height), l=um(lx))
    for j in range(columns + 1):
        x1 = xa[0] - 1.03 if j == 0 else xa[j - 1] + lx + head[0]
        x2 = xa[-1] + lx + 1.03 if j == columns else xa[j] - head[0]
        if j % 2:
            y1, y2 = yb + 0.02, ibbus[0]
        else:
            y1, y2 = cbus[1], yb + height - 0.02
        for name in ("Metal1", "Metal2", "Metal3"):
            box(name, x1, y1, x2, y2)
        via("Metal1", "Metal3", x1, yb + 0.02, x2, yb + height - 0.02)

    # IB bus, Metal2 and Metal3 only where the collector line passes under it.
    # Its Metal1 reaches RREF's line.
    xend = xa[-1] + lx + 1.03
    xbus = max(xend, xib + 0.98)
    box("Metal1", xa[0] - 1.03, ibbus[0], xbus, ibbus[1])
    via("Metal1", "Metal3", xa[0] - 1.03, ibbus[0], xbus, ibbus[1])
    for name in ("Metal2", "Metal3"):
        box(name, left, ibbus[0], max(xend, xoff + 7.9), ibbus[1])
    port("IB", left, ibbus[1] - 2.0, left + 2.0, ibbus[1])

    # C bus, with the collector line and RB's sense line landing on it
    for name in ("Metal1", "Metal2", "Metal3"):
        box(name, -3.3, cbus[0], xend, cbus[1])
    via("Metal1", "Metal3", -3.3, cbus[0], xend, cbus[1])
    box("Metal1", -2.98, cbus[0], -2.5, yrb - head[0])

    # RREF and XMOFF drains down to the IB bus. RREF's line stays on Metal1
    # under the VSS bus, which a long RREF reaches.
    box("Metal1", xib + 0.02, ibbus[0], xib + 0.98, yib + 0.3)
    box("Metal3", xoff + 7.1, ibbus[1], xoff + 7.9, yoff + 6.1)

    #--------------------------------------------------------------------------
    # MIMs
    #--------------------------------------------------------------------------

    # CREF's top plate reaches the stack beside RB, and CDLY's the stack
    # above RDLY's far end.
    place("cmim", -0.3, -45.0, w="40u", l="40u")
    box("TopMetal1", -3.3, ycap[0] + 0.1, 1.5, ycap[1] - 0.1)
    place("cmim", 41.5, -31.0, w="26u", l="26u")
    box("TopMetal1", xdly - 0.5, -6.0, xdly + 1.5, -2.1)

    #--------------------------------------------------------------------------
    # Pin switch
    #--------------------------------------------------------------------------

    # The inverter sits right of the resistor row. The delayed enable comes
    # over to it on Metal4 from RDLY's far end. The switch stands under CDLY,
    # its ten fingers upright between the IB bus and the stage row, with IN
    # on a bar below that joins the bus on Metal3, the pin on a bar above
    # that leaves down its right side on Metal2, and the gate contacted at
    # the bar's right end, where the inverter's output comes up on Metal2.
    xinv, yinv = 57.0, -47.0
    xpin, ypin = 57.5, ibbus[1] + 1.3
    finger_pin = wpin / 10
    delay = inverter(x0 + xinv, y0 + yinv, delay_widths["XNDLY"], delay_widths["XPDLY"])

    via("Metal3", "Metal4", xdly + 0.02, -23.5, xdly + 0.98, -22.5)
    box("Metal4", xdly + 0.02, -23.5, xinv - 0.6, -22.5)
    box("Metal4", xinv - 1.2, delay["EN"].bottom - y0, xinv - 0.6, -22.5)
    box("Metal1", xinv - 1.2, delay["EN"].bottom - y0, xinv - 0.6, delay["EN"].top - y0)
    via("Metal1", "Metal4", xinv - 1.2, delay["EN"].bottom - y0, xinv - 0.6, delay["EN"].top - y0)

    place("nmosHV", xpin, ypin, w=um(wpin), l="0.45u", ng=10)
    strips_pin = [xpin + 0.07 + 0.83 * index for index in range(11)]
    contact = xpin + 9.4
    box("GatPoly", xpin + 0.34, ypin - 0.6, contact + 0.3, ypin - 0.18)
    poly_contact(x0 + contact, y0 + ypin - 0.39)
    box("Metal1", contact - 0.25, ypin - 0.64, contact + 0.25, ypin - 0.14)
    for index, x in enumerate(strips_pin):
        if index % 2 == 0:
            box("Metal1", x, ypin - 1.3, x + 0.16, ypin)
        else:
            box("Metal1", x, ypin + finger_pin, x + 0.16, ypin + finger_pin + 0.8)

    # IN down to the IB bus, which Metal3 carries over
    box("Metal1", strips_pin[0], ypin - 2.0, strips_pin[-1] + 0.16, ypin - 1.0)
    via("Metal1", "Metal3", strips_pin[0], ibbus[1] - 0.65, strips_pin[-1] + 0.16, ibbus[1] - 0.05)
    box("Metal3", max(xend, xoff + 7.9), ibbus[0], strips_pin[-1] + 0.16, ibbus[1])

    # the pin on a bar above, down the right side
    side = (contact + 1.3, contact + 2.1)
    top_bar = ypin + finger_pin + 0.5
    box("Metal1", strips_pin[1], top_bar, side[1], top_bar + 0.3)
    box("Metal1", side[0], top_bar - 0.5, side[1], top_bar + 0.3)
    via("Metal1", "Metal2", side[0], top_bar - 0.5, side[1], top_bar + 0.3)

    # DLYB from the inverter's output along Metal1, up on Metal2
    box("Metal1", xinv + 0.9, yinv + 2.4, contact + 0.3, yinv + 2.7)
    via("Metal1", "Metal2", contact - 0.15, yinv + 2.4, contact + 0.45, yinv + 2.7)
    box("Metal2", contact - 0.15, yinv + 2.4, contact + 0.15, ypin - 0.24)
    via("Metal1", "Metal2", contact - 0.15, ypin - 0.54, contact + 0.15, ypin - 0.24)

    # VSS up to the bus, VDD down on Metal4
    box("Metal1", xinv - 1.52, yinv - 2.5, xinv + 0.3, yinv - 1.3)
    via("Metal1", "Metal2", xinv - 1.5, delay["VSS"].bottom - y0, xinv - 0.9, delay["VSS"].top - y0)
    box("Metal2", xinv - 2.1, delay["VSS"].bottom - y0, xinv - 0.9, delay["VSS"].top - y0)
    box("Metal2", xinv - 2.1, delay["VSS"].bottom - y0, xinv - 1.8, ybus[1])
    box("Metal2", xoff + 4.0, ybus[0], xinv - 1.8, ybus[1])
    box("Metal1", xinv - 0.1, delay["VDD"].bottom - y0, xinv + 0.6, delay["VDD"].top - y0)
    box("Metal4", xinv - 0.1, delay["VDD"].bottom - y0, xinv + 0.6, delay["VDD"].top - y0)
    via("Metal1", "Metal4", xinv - 0.1, delay["VDD"].bottom - y0, xinv + 0.6, delay["VDD"].top - y0)

    ports["PIN"] = pya.DBox(x0 + side[0], y0 + top_bar - 0.5, x0 + side[1], y0 + top_bar + 0.3)
    ports["SUPPLY"] = pya.DBox(x0 + xinv - 0.1, y0 + delay["VDD"].bottom - y0,
                               x0 + xinv + 0.6, delay["VDD"].top)

    return ports


#------------------------------------------------------------------------------
# Collector clamp
#------------------------------------------------------------------------------

def clamp(x0, y0, cell):
    """One yerdar_clamp, as the core places it, with its lower left at (x0, y0)."""

    #--------------------------------------------------------------------------
    # Sizes
    #--------------------------------------------------------------------------

    # Devices the floor plan is drawn for
    for name in ("XRTOP", "XRMID", "XRBOT", "XRLEAK", "XRSHUNT", "XRBLEED"):
        model(cell.device(name), "rppd")
    for name in ("XRTOP", "XRMID", "XRBOT"):
        fixed(cell.device(name), "w", 2.0)
    for name in ("XRLEAK", "XRSHUNT"):
        fixed(cell.device(name), "w", 0.5)
    for name, width, length in (("XRBLEED", 1.0, 30.87), ("XRDAMP", 4.0, 5.6)):
        fixed(cell.device(name), "w", width)
        fixed(cell.device(name), "l", length)
    model(cell.device("XRDAMP"), "rsil")
    for name, side in (("XCGATE", 36.0), ("XCM", 36.0), ("XCRF", 25.8), ("XCBULK", 73.0)):
        model(cell.device(name), "cap_cmim")
        fixed(cell.device(name), "w", side)
        fixed(cell.device(name), "l", side)
    for name, length, fingers in (("XMCAS", 0.45, 1), ("XMREP", 0.45, 1), ("XMFOL", 0.45, None),
                                  ("XMOFF", 0.45, 1), ("XMNDIO", 1.0, 1), ("XMNSNK", 1.0, 1),
                                  ("XMPDIO", 1.0, 1), ("XMPREP", 1.0, 1), ("XMPSNK", 1.0, 1)):
        model(cell.device(name), "sg13_hv_pmos" if name.startswith("XMP") else "sg13_hv_nmos")
        fixed(cell.device(name), "l", length)
        if fingers is not None:
            fixed_count(cell.device(name), "ng", fingers)
    fixed(cell.device("XMOFF"), "w", 10.0)

    # Power-down switch and feed-loss detector
    switch = cell.device("XMTOP")
    model(switch, "sg13_hv_pmos")
    fixed(switch, "l", 0.45)
    fingers_top = switch.get("ng", 1)
    if fingers_top != int(fingers_top) or not 4 <= fingers_top <= 16:
        raise LayoutError(f"{switch.name} has ng = {fingers_top:g}, but the floor plan "
                          f"holds 4 to 16 fingers")
    fingers_top = int(fingers_top)
    wswitch = snap(microns(switch["w"]))
    within(cell.name("XMTOP") + " w / ng", wswitch / fingers_top, 5.0, 20.0)
    for name, length in (("XMSENSE", 1.0), ("XMLOSS", 0.45)):
        model(cell.device(name), "sg13_hv_nmos")
        fixed(cell.device(name), "l", length)
        fixed_count(cell.device(name), "ng", 1)
    fixed(cell.device("XMSENSE"), "w", microns(cell.device("XMNDIO")["w"]))
    fixed(cell.device("XMLOSS"), "w", 10.0)
    model(cell.device("XRSENSE"), "rppd")
    fixed(cell.device("XRSENSE"), "w", 0.5)
    lsense = microns(cell.device("XRSENSE")["l"])
    within(cell.name("XRSENSE") + " l / 5", lsense / 5, 20.0, 41.0)

    # The follower lies on its side, its fingers along the row above the
    # resistors, with the replica in line beyond its right gate bar.
    finger = microns(cell.device("XMREP")["w"])
    follower = cell.device("XMFOL")
    fingers = follower.get("ng", 1)
    # An even count puts a source strip at both edges, on the VC columns.
    if fingers != int(fingers) or fingers % 2 or not 2 <= fingers <= 10:
        raise LayoutError(f"{follower.name} has ng = {fingers:g}, but the floor plan "
                          f"holds an even count of 2 to 10 fingers")
    fingers = int(fingers)
    wide = snap(microns(follower["w"]) / fingers)
    within(follower.name + " w / ng", wide, 5.0, 70.0)
    wpmos = microns(cell.device("XMPDIO")["w"])
    for name in ("XMPREP", "XMPSNK"):
        fixed(cell.device(name), "w", wpmos)
    wsink = microns(cell.device("XMNDIO")["w"])
    fixed(cell.device("XMNSNK"), "w", wsink)
    wcas = microns(cell.device("XMCAS")["w"])
    within(cell.name("XMREP") + " w", finger, 1.0, 8.0)
    within(cell.name("XMPDIO") + " w", wpmos, 1.0, 30.0)
    within(cell.name("XMNDIO") + " w", wsink, 1.0, 20.0)
    within(cell.name("XMCAS") + " w", wcas, 6.0, 126.0)

    # Folded resistors: 24 segments of the leak, and at most 10 of the shunt
    # before it meets the divider
    lleak = microns(cell.device("XRLEAK")["l"])
    within(cell.name("XRLEAK") + " l / 24", lleak / 24, 1.0, 45.0)
    lshunt = microns(cell.device("XRSHUNT")["l"])
    within(cell.name("XRSHUNT") + " l", lshunt, 20.0, 379.0)

    # divider
    ltop, lmid, lbot = (snap(microns(cell.device(name)["l"])) for name in ("XRTOP", "XRMID", "XRBOT"))
    for name, length in (("XRTOP", ltop), ("XRMID", lmid), ("XRBOT", lbot)):
        within(cell.name(name) + " l", length, 1.0, 40.0)

    #--------------------------------------------------------------------------
    # Frame and tracks
    #--------------------------------------------------------------------------

    width, height = 145.0, 78.0
    base = 16.0
    active = 65.0
    vdd_bar = (active - 4.5, active - 1.5)
    tracks = {"VSS":  (0.0, 2.0),  "FEED": (2.4, 4.4),  "ENB": (4.8, 6.8),
              "T":    (7.2, 8.0),  "P":    (8.4, 9.2),  "N":   (9.6, 10.4),
              "M":    (10.8, 11.6), "G":   (12.0, 12.8)}

    def box(name, x1, y1, x2, y2):
        return rect(name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    # NWell is not in the primitives' layer table.
    def well(x1, y1, x2, y2):
        top.shapes(layout.layer(31, 0)).insert(pya.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2))

    def via_box(bottom, upper, x1, y1, x2, y2):
        vias(bottom, upper, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def place(pcell, x, y, rotation=0, **params):
        return device(pcell, x0 + x, y0 + y, rotation, False, **params)

    def via(bottom, upper, x, y):
        via_box(bottom, upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def riser(x, y, net):
        """M1 point at (x, y) down or up to a channel track on Metal2."""
        low, high = tracks[net]
        centre = (low + high) / 2
        via("Metal1", "Metal2", x, y)
        box("Metal2", x - 0.15, min(y, centre) - 0.15, x + 0.15, max(y, centre) + 0.15)
        via("Metal2", "Metal3", x, centre)

    def riser_vdd(x, y):
        centre = sum(vdd_bar) / 2
        via("Metal1", "Metal2", x, y)
        box("Metal2", x - 0.15, y - 0.15, x + 0.15, centre + 0.15)
        via("Metal2", "Metal3", x, centre)

    def gate_pad(x, length, bar_right=None, bar_left=None):
        """Poly pad and contact below a one-finger gate starting at x."""
        centre = x + 0.34 + length / 2
        box("GatPoly", x + 0.34, base - 0.9, x + 0.34 + length, base - 0.18)
        box("Cont", centre - 0.08, base - 0.62, centre + 0.08, base - 0.46)
        left = centre - 0.3 if bar_left is None else bar_left
        right = centre + 0.3 if bar_right is None else bar_right
        box("Metal1", left, base - 0.9, right, base - 0.35)
        return centre

    def strip(x, length):
        """Widen a one-finger source or drain strip so that it takes a Via1."""
        box("Metal1", x, base, x + 0.3, base + length)

    #--------------------------------------------------------------------------
    # Channel
    #--------------------------------------------------------------------------

    for low, high in tracks.values():
        box("Metal3", 0.0, low, width, high)

    #--------------------------------------------------------------------------
    # Follower and replica
    #--------------------------------------------------------------------------

    # The follower's right end is fixed, and its fingers grow to the left.
    right = 118.0
    left = right - wide
    top_gate = active + 0.83 * (fingers - 1) + 0.79
    place("nmosHV", right, active, rotation=90, w=um(fingers * wide), l="0.45u", ng=fingers)

    # Replica in line with the middle finger, one gate bar further right
    row = active + 0.83 * ((fingers - 1) // 2)
    replica = right + 1.2
    place("nmosHV", replica + finger, row, rotation=90, w=um(finger), l="0.45u", ng=1)

    # Both devices in one thick-oxide region (TGO.e)
    top.shapes(layout.layer(44, 0)).insert(pya.DBox(
        x0 + left - 0.52, y0 + active - 0.27,
        x0 + replica + finger + 0.52, y0 + active + 0.83 * fingers + 0.57))

    # Sources and drains strapped on Metal2 along every strip, then taken to
    # VC above and the VDD bar below on alternate Metal3 columns
    strips = [active + 0.15 + 0.83 * index for index in range(fingers + 1)]
    for y in strips:
        via_box("Metal1", "Metal2", left + 0.2, y - 0.15, right - 0.2, y + 0.15)
    pairs = max(1, round(wide / 6.0))
    pitch = wide / (2 * pairs)
    column = min(1.5, snap(pitch - 0.6))
    for index in range(2 * pairs):
        centre = snap(left + pitch * (index + 0.5))
        x1, x2 = centre - column / 2, centre + column / 2
        if index % 2 == 0:
            box("Metal3", x1, active, x2, 75.0)
            taps = strips[0::2]
        else:
            box("Metal3", x1, vdd_bar[1] - 0.1, x2, strips[-2] + 0.15)
            taps = strips[1::2]
        for y in taps:
            via_box("Metal2", "Metal3", x1, y - 0.15, x2, y + 0.15)

    # gate bars at both ends
    for bar in (left - 0.9, right + 0.18):
        box("GatPoly", bar, active + 0.34, bar + 0.72, top_gate)
        for index in range(fingers):
            y = active + 0.565 + 0.83 * index
            box("Cont", bar + 0.28, y - 0.08, bar + 0.44, y + 0.08)
    box("Metal1", left - 0.9, active - 1.0, left - 0.35, top_gate)
    box("Metal1", right + 0.35, active - 1.0, right + 0.9, top_gate)

    # G under the follower, from the left bar to the right one and down
    box("Metal2", left - 0.775, active - 0.95, right + 0.775, active - 0.65)
    via("Metal1", "Metal2", left - 0.625, active - 0.8)
    riser(right + 0.625, active - 0.8, "G")

    # replica gate, diode and source
    box("GatPoly", right + 0.85, row + 0.34, replica - 0.1, row + 0.79)
    box("Metal1", right + 0.35, row, replica + 0.3, row + 0.3)
    box("Metal1", replica + finger - 0.3, row + 0.83, replica + finger + 0.9, row + 1.13)
    riser(replica + finger + 0.6, row + 0.98, "M")

    # VC and VDD bars
    box("Metal3", 45.6, 75.0, width, 78.0)
    box("Metal3", 42.3, vdd_bar[0], 129.5, vdd_bar[1])
    box("Metal3", 42.3, vdd_bar[0], 44.8, height)

    #--------------------------------------------------------------------------
    # PMOS mirror
    #--------------------------------------------------------------------------

    pmos_x = [45.0, 47.92, 50.84]
    for x in pmos_x:
        place("pmosHV", x, base, w=um(wpmos), l="1u", ng=1)
        strip(x, wpmos)
        strip(x + 1.38, wpmos)
        riser_vdd(x + 0.15, base + wpmos - 0.3)
    gate_pad(pmos_x[0], 1.0, bar_right=pmos_x[2] + 1.2)
    gate_pad(pmos_x[1], 1.0)
    gate_pad(pmos_x[2], 1.0)
    box("Metal1", pmos_x[0] + 1.38, base - 0.5, pmos_x[0] + 1.68, base)
    riser(pmos_x[0] + 1.53, base - 0.62, "P")
    riser(pmos_x[1] + 1.53, base + 0.3, "G")
    riser(pmos_x[2] + 1.53, base + 0.3, "N")

    # well tie
    # The tap runs the full height beside the row to keep every P+ within
    # 20 um of it (LU.a).
    place("ntap1", pmos_x[0] - 1.95, base, w="1u", l=um(wpmos))
    well(pmos_x[0] - 2.25, base - 0.62, pmos_x[2] + 2.3, base + wpmos + 0.62)
    riser_vdd(pmos_x[0] - 1.45, base + wpmos - 0.5)

    #--------------------------------------------------------------------------
    # Sink mirror
    #--------------------------------------------------------------------------

    nmos_x = [55.5, 57.72]
    for x in nmos_x:
        place("nmosHV", x, base, w=um(wsink), l="1u", ng=1)
        strip(x, wsink)
        strip(x + 1.38, wsink)
        riser(x + 0.15, base + 0.3, "VSS")
    gate_pad(nmos_x[0], 1.0, bar_right=nmos_x[1] + 1.2)
    gate_pad(nmos_x[1], 1.0)
    box("Metal1", nmos_x[0] + 1.38, base - 0.5, nmos_x[0] + 1.68, base)
    riser(nmos_x[0] + 1.53, base - 0.62, "N")
    riser(nmos_x[1] + 1.53, base + 0.3, "M")
    place("ptap1", 60.0, base + wsink / 2 - 0.5, w="1u", l="1u")
    riser(60.5, base + wsink / 2, "VSS")

    #--------------------------------------------------------------------------
    # Enable switch
    #--------------------------------------------------------------------------

    off_x = 62.0
    place("nmosHV", off_x, base, w="10u", l="0.45u", ng=1)
    strip(off_x, 10.0)
    strip(off_x + 0.83, 10.0)
    gate_pad(off_x, 0.45, bar_left=off_x - 1.0)
    riser(off_x - 0.8, base - 0.62, "ENB")
    riser(off_x + 0.15, base + 0.3, "M")
    riser(off_x + 0.98, base + 0.3, "G")

    #--------------------------------------------------------------------------
    # Resistors
    #--------------------------------------------------------------------------

    # Long rppd are folded into even segment counts, so both ends come out at
    # the bottom. A 1.35 um pitch keeps the SalBlock gaps at 0.45 um (Sal.b).
    def folded(x, total, count, first, last):
        place("rppd", x, base, w="0.5u", l=um(total / count), b=0,
              NumberOfSegments=count, SegmentConnection="Serial",
              SegmentSpacing="1.35u")
        riser(x + 0.25, base - 0.28, first)
        riser(x + 1.35 * (count - 1) + 0.25, base - 0.28, last)

    folded(0.8, lleak, 24, "FEED", "VSS")
    shunt_count = 2 * (int(lshunt / 76.0) + 1)
    folded(65.0, lshunt, shunt_count, "G", "M")

    # divider
    place("rppd", 81.0, base, w="2u", l=um(ltop), b=0)
    riser(81.5, base - 0.28, "T")
    # The switch's drain bar stays 1 um under the VDD bar.
    xtop, ytop = 92.0, snap(vdd_bar[0] - 1.8 - microns(switch["w"]) / fingers_top)
    if base + ltop + 0.43 > ytop - 1.5:
        raise LayoutError(f"{cell.name('XRTOP')} of {ltop:g} um reaches the power-down switch")
    via("Metal1", "Metal2", 82.5, base + ltop + 0.28)
    place("rppd", 84.5, base, w="2u", l=um(lmid), b=0)
    riser(85.0, base - 0.28, "T")
    riser(86.0, base + lmid + 0.28, "M")
    place("rppd", 88.0, base, w="2u", l=um(lbot), b=0)
    riser(88.5, base - 0.28, "VSS")
    riser(89.5, base + lbot + 0.28, "M")

    #--------------------------------------------------------------------------
    # Power-down switch
    #--------------------------------------------------------------------------

    # Eight fingers above the divider, gate bar below. Sources go down to a
    # bar that the well tie closes, drains up to the TOP bar, which runs
    # back on Metal3 over the VSS riser to XRTOP's upper head.
    length_top = wswitch / fingers_top
    place("pmosHV", xtop, ytop, w=um(wswitch), l="0.45u", ng=fingers_top)
    strips_top = [xtop + 0.07 + 0.83 * index for index in range(fingers_top + 1)]
    for index, x in enumerate(strips_top):
        if index % 2 == 0:
            box("Metal1", x, ytop - 1.3, x + 0.16, ytop)
        else:
            box("Metal1", x, ytop + length_top, x + 0.16, ytop + length_top + 0.8)
    tie = strips_top[-1] + 1.3
    box("Metal1", strips_top[0], ytop - 1.3, tie + 0.84, ytop - 1.0)
    box("Metal1", strips_top[1], ytop + length_top + 0.5, strips_top[-2] + 0.16,
        ytop + length_top + 0.8)
    box("GatPoly", xtop - 1.0, ytop - 0.6, xtop + 0.83 * (fingers_top - 1) + 0.79, ytop - 0.18)
    poly_contact(x0 + xtop - 0.6, y0 + ytop - 0.39)
    box("Metal1", xtop - 0.85, ytop - 0.64, xtop - 0.35, ytop - 0.14)
    riser(xtop - 0.6, ytop - 0.39, "ENB")

    place("ntap1", tie, ytop, w="1u", l=um(length_top))
    box("Metal1", tie + 0.08, ytop - 1.3, tie + 0.92, ytop + 0.2)
    well(xtop - 0.62, ytop - 0.62, tie + 1.24, ytop + length_top + 0.62)
    riser_vdd(tie + 0.5, ytop + length_top - 0.5)

    ydrain = ytop + length_top + 0.65
    via("Metal1", "Metal3", strips_top[1] + 0.08, ydrain)
    box("Metal2", strips_top[1] - 0.07, ydrain - 0.15, strips_top[1] + 0.63, ydrain + 0.15)
    box("Metal2", 82.35, base + ltop + 0.13, 82.65, ydrain + 0.15)
    via("Metal2", "Metal3", 82.5, ydrain)
    box("Metal3", 82.35, ydrain - 0.15, strips_top[1] + 0.23, ydrain + 0.15)

    #--------------------------------------------------------------------------
    # Feed-loss detector
    #--------------------------------------------------------------------------

    # LOSS joins XMSENSE's drain, XMLOSS's gate and XRSENSE's lower head on
    # a short Metal3 line below the resistor row, clear of the channel. The
    # two transistors stay left of the follower's gate drop at x = 118.6 um
    # and the resistor stands right of it.
    loss = (13.2, 14.0)
    xsense_n = 109.5
    xloss = xsense_n + 3.5
    xsense_r = right + 1.5
    if tie + 2.85 > xsense_n:
        raise LayoutError(f"{cell.name('XMTOP')} of {fingers_top} fingers reaches the "
                          f"feed-loss detector")

    def loss_riser(x, y):
        via("Metal1", "Metal2", x, y)
        box("Metal2", x - 0.15, sum(loss) / 2 - 0.15, x + 0.15, y + 0.15)
        via("Metal2", "Metal3", x, sum(loss) / 2)

    place("rppd", xsense_r, base, w="0.5u", l=um(lsense / 5), b=0,
          NumberOfSegments=5, SegmentConnection="Serial", SegmentSpacing="1.35u")
    loss_riser(xsense_r + 0.25, base - 0.28)
    riser_vdd(xsense_r + 5.65, base + lsense / 5 + 0.28)

    place("nmosHV", xsense_n, base, w=um(wsink), l="1u", ng=1)
    strip(xsense_n, wsink)
    strip(xsense_n + 1.38, wsink)
    gate_pad(xsense_n, 1.0)
    riser(xsense_n + 0.84, base - 0.62, "N")
    # The source lands on the Metal2 of the substrate tie's stack at x = 110.
    source = xsense_n + 0.15
    via("Metal1", "Metal2", source, base + 0.3)
    box("Metal2", source - 0.15, 0.6, source + 0.15, base + 0.45)
    loss_riser(xsense_n + 1.53, base + 0.3)

    place("nmosHV", xloss, base, w="10u", l="0.45u", ng=1)
    strip(xloss, 10.0)
    strip(xloss + 0.83, 10.0)
    gate_pad(xloss, 0.45, bar_left=xloss - 1.0)
    loss_riser(xloss - 0.8, base - 0.62)
    riser(xloss + 0.15, base + 0.3, "M")
    riser(xloss + 0.98, base + 0.3, "G")
    box("Metal3", xsense_n + 1.38, loss[0], xsense_r + 0.45, loss[1])

    # both detector transistors in one thick-oxide region (TGO.e), as tall
    # as the taller of them
    tall = snap(max(wsink, 10.0))
    top.shapes(layout.layer(44, 0)).insert(pya.DBox(
        x0 + xsense_n - 0.27, y0 + base - 0.52,
        x0 + xloss + 1.4, y0 + base + tall + 0.52))

    # Substrate tie beside the detector, as tall as its taller transistor, so
    # that every part of their N+ lies within 20 um of a tie (LU.b); the row
    # tie at the bottom reaches only to y = 21.3 um. It stands 1 um clear of
    # the thick-oxide box and goes down to the VSS track on Metal2.
    xtie = xloss + 2.4
    place("ptap1", xtie, base, w="1u", l=um(tall))
    riser(xtie + 0.5, base + 0.5, "VSS")

    # bleeder and damping resistor
    place("rppd", 134.5, base, w="1u", l="30.87u", b=0)
    riser(135.0, base - 0.28, "VSS")
    via("Metal1", "Metal3", 135.0, base + 30.87 + 0.28)
    box("Metal2", 134.85, base + 30.87 - 0.02, 135.15, base + 30.87 + 0.58)
    place("rsil", 137.5, 40.0, w="4u", l="5.6u")
    via("Metal1", "Metal3", 139.5, 45.8)
    box("Metal2", 139.35, 45.5, 139.65, 46.1)
    box("Metal3", 134.6, 45.4, width, 47.6)
    box("Metal3", 142.5, 45.4, 144.5, 75.0)
    box("Metal1", 139.0, 37.5, 140.0, 39.8)

    #--------------------------------------------------------------------------
    # Cascode
    #--------------------------------------------------------------------------

    # Laid on its side along the bottom, under the FEED track.
    cas_right, cas_low = 128.0, 2.0
    place("nmosHV", cas_right, cas_low, rotation=90, w=um(wcas), l="0.45u", ng=1)
    box("Metal1", cas_right - wcas, cas_low, cas_right, cas_low + 0.3)
    box("Metal1", cas_right - wcas, cas_low + 0.83, cas_right, cas_low + 1.13)
    box("GatPoly", cas_right + 0.18, cas_low + 0.34, cas_right + 0.95, cas_low + 0.79)
    box("Cont", cas_right + 0.6, cas_low + 0.485, cas_right + 0.76, cas_low + 0.645)
    box("Metal1", cas_right + 0.55, cas_low + 0.41, cas_right + 1.5, cas_low + 0.72)
    riser(cas_right - 6.0, cas_low + 0.15, "FEED")
    riser(cas_right - 3.0, cas_low + 0.98, "P")
    riser(cas_right + 1.2, cas_low + 0.565, "T")

    #--------------------------------------------------------------------------
    # Substrate ties
    #--------------------------------------------------------------------------

    place("ptap1", 1.0, 0.3, w="127u", l="1u")
    for x in [10.0, 25.0, 45.0, 70.0, 80.0, 110.0, 120.0]:
        via_box("Metal1", "Metal3", x - 1.0, 0.45, x + 1.0, 1.15)
    place("ptap1", 46.0, active - 2.9, w="85u", l="1u")
    riser(92.0, active - 2.4, "VSS")

    #--------------------------------------------------------------------------
    # MIMs
    #--------------------------------------------------------------------------

    def plate(instance):
        return instance.cell.dbbox_per_layer(layer("TopMetal1")).transformed(instance.dcplx_trans)

    cm = place("cmim", 1.0, 1.0, w="36u", l="36u")
    cgate = place("cmim", 1.0, 41.0, w="36u", l="36u")
    cbulk = place("cmim", 41.0, 4.0, w="73u", l="73u")
    crf = place("cmim", 118.0, 51.2, w="25.8u", l="25.8u")

    # one VSS plate under all four
    box("Metal5", 0.4, 0.2, 114.6, 4.2)
    box("Metal5", 2.0, 37.0, 36.0, 41.0)
    box("Metal5", 114.0, 52.0, 118.0, 70.0)
    for x in [6.0, 20.0, 50.0, 70.0, 90.0, 108.0]:
        via_box("Metal3", "Metal5", x - 1.0, 0.2, x + 1.0, 1.8)

    # top plates
    # The islands sit in the 4 um gaps between MIMs, 1.64 um clear of the
    # bulk MIM's plate, which the PCell draws 0.04 um outside its MIM (TM1.b).
    edge = plate(cgate).right - x0
    box("TopMetal1", edge - 0.6, 59.1, 39.22, 60.9)
    via_box("Metal3", "TopMetal1", 37.9, 59.5, 38.9, 60.5)
    box("Metal3", 38.0, 59.6, 42.1, 60.4)
    via("Metal2", "Metal3", 41.8, 60.0)
    box("Metal2", 41.65, sum(tracks["G"]) / 2, 41.95, 60.15)
    via("Metal2", "Metal3", 41.8, sum(tracks["G"]) / 2)

    edge = plate(cm).right - x0
    box("TopMetal1", edge - 0.6, 24.1, 39.22, 25.9)
    via_box("Metal2", "TopMetal1", 37.9, 24.5, 38.9, 25.5)
    box("Metal2", 38.25, sum(tracks["M"]) / 2, 38.55, 25.0)
    via("Metal2", "Metal3", 38.4, sum(tracks["M"]) / 2)

    edge = plate(cbulk).right - x0
    box("TopMetal1", edge - 1.0, 36.1, 140.5, 37.9)
    via_box("Metal1", "TopMetal1", 138.5, 36.0, 140.5, 38.0)

    edge = plate(crf)
    box("TopMetal1", 115.7, edge.top - y0 - 1.8, edge.left - x0 + 1.0, edge.top - y0)
    via_box("Metal3", "TopMetal1", 116.1, edge.top - y0 - 1.4, 117.1, edge.top - y0 - 0.4)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    def port(x1, y1, x2, y2):
        return ("Metal3", pya.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2))

    return {
        "VDD":  [port(42.3, 75.5, 44.8, height),
                 port(42.3, vdd_bar[0], 129.5, vdd_bar[1])],
        "VC":   [port(45.6, 75.0, 115.5, height), port(118.0, 75.0, width, height)],
        "FEED": [port(0.0, 2.4, 2.0, 4.4), port(width - 2.0, 2.4, width, 4.4)],
        "ENB":  [port(0.0, 4.8, 2.0, 6.8), port(width - 2.0, 4.8, width, 6.8)],
        "VSS":  [port(0.0, 0.0, 2.0, 2.0), port(width - 2.0, 0.0, width, 2.0)],
    }


#------------------------------------------------------------------------------
# RF stage
#------------------------------------------------------------------------------
# The npn13G2 PCell has its collector bar on top, its base bar below and its
# emitters on a Metal2 strip between them. The collector leaves upwards on a
# stack to TopMetal1, the base downwards to Metal5 for the coupling MIM's
# bottom plate, and the emitter strip is strapped on Metal3.

def stage(reference, y, emitters):
    """RF transistor whose ring abuts the mirror's reference at x = reference."""
    # The reference's ring starts 3.35 um left of its origin, and the two
    # rings overlap by 0.4 um, whatever the emitter count.
    cell = pcell("npn13G2", Nx=emitters)
    x = snap(reference - 3.35 + 0.4 - cell.dbbox().right)
    transistor = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    bars = sorted(pin(transistor), key=lambda box: box.bottom)
    base, collector = bars[0], bars[-1]
    emitter = pin(transistor, "Metal2")[0]

    rect("Metal1", collector.left, collector.bottom, collector.right, y + 6.5)
    stack("Metal1", "TopMetal1", collector.left, y + 4.4, collector.right, y + 6.5)
    rect("Metal1", base.left, y - 6.5, base.right, base.top)
    stack("Metal1", "Metal5", base.left, y - 6.5, base.right, y - 4.4)
    vias("Metal2", "Metal3", emitter.left, emitter.bottom, emitter.right, emitter.top)

    return {
        "C": ("TopMetal1", pya.DBox(collector.left, y + 4.4, collector.right, y + 6.5)),
        "B": ("Metal5", pya.DBox(base.left, y - 6.5, base.right, y - 4.4)),
        "E": ("Metal3", pya.DBox(emitter.left, emitter.bottom, emitter.right, emitter.top)),
        "ring": transistor.dbbox(),
    }


def mim(x, y, width, length):
    """cap_cmim of width by length um with its lower left corner at (x, y)."""
    device("cmim", x, y, w=um(width), l=um(length))
    return {"top": ("TopMetal1", pya.DBox(x, y, x + width, y + length)),
            "bottom": ("Metal5", pya.DBox(x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6))}


#------------------------------------------------------------------------------
# Enable inverter
#------------------------------------------------------------------------------
# PMOS above NMOS with one gate bar between them, contacted on the left.

def inverter(x0, y0, nmos_width=0.5, pmos_width=1.0):
    """Inverter of one NMOS up to 1.5 um and one PMOS up to 3 um wide."""
    device("nmosHV", x0, y0, w=um(nmos_width), l="0.45u", ng=1)
    device("pmosHV", x0, y0 + 4.0, w=um(pmos_width), l="0.45u", ng=1)
    rect("GatPoly", x0 + 0.34, y0 + nmos_width, x0 + 0.79, y0 + 4.0)
    rect("GatPoly", x0 - 1.2, y0 + 1.9, x0 + 0.79, y0 + 2.35)
    poly_contact(x0 - 0.9, y0 + 2.125)

    # drains joined, sources to the rails
    rect("Metal1", x0 + 0.9, y0, x0 + 1.2, y0 + 5.0)
    rect("Metal1", x0 + 0.07, y0 - 1.6, x0 + 0.3, y0 + nmos_width)
    rect("Metal1", x0 + 0.07, y0 + 4.0, x0 + 0.3, y0 + 6.6)

    # well tie beside the PMOS, substrate tie below the NMOS
    device("ntap1", x0 - 1.95, y0 + 4.0, w="1u", l="1u")
    top.shapes(layout.layer(31, 0)).insert(
        pya.DBox(x0 - 2.25, y0 + 3.38, x0 + 1.75, y0 + 4.62 + pmos_width))
    rect("Metal1", x0 - 1.87, y0 + 4.0, x0 + 0.3, y0 + 4.3)
    device("ptap1", x0 - 1.6, y0 - 2.6, w="1u", l="1u")
    rect("Metal1", x0 - 1.5, y0 - 1.6, x0 + 0.3, y0 - 1.3)

    return {"EN": pya.DBox(x0 - 1.2, y0 + 1.9, x0 - 0.6, y0 + 2.35),
            "ENB": pya.DBox(x0 + 0.9, y0 + 2.0, x0 + 1.2, y0 + 3.0),
            "VDD": pya.DBox(x0 + 0.07, y0 + 6.0, x0 + 0.3, y0 + 6.6),
            "VSS": pya.DBox(x0 - 1.5, y0 - 1.6, x0 + 0.3, y0 - 1.3)}


def driver(x0, y0, nmos, pmos, right):
    """Inverter of multi-finger devices, the NMOS below the PMOS, with the gate
    contacted on the left and the output bar running right to x = right."""
    (nmos_width, nmos_fingers), (pmos_width, pmos_fingers) = nmos, pmos
    low, high = nmos_width / nmos_fingers, pmos_width / pmos_fingers
    y1 = y0 + low + 4.0
    middle = y0 + low + 2.0
    device("nmosHV", x0, y0, w=um(nmos_width), l="0.45u", ng=nmos_fingers)
    device("pmosHV", x0, y1, w=um(pmos_width), l="0.45u", ng=pmos_fingers)

    # gate bars joined on the left, and a contact beyond them
    rect("GatPoly", x0 + 0.34, y0 + low + 0.18, x0 + 0.83 * (nmos_fingers - 1) + 0.79,
         y0 + low + 0.6)
    rect("GatPoly", x0 + 0.34, y1 - 0.6, x0 + 0.83 * (pmos_fingers - 1) + 0.79, y1 - 0.18)
    rect("GatPoly", x0 + 0.34, y0 + low + 0.6, x0 + 0.79, y1 - 0.6)
    rect("GatPoly", x0 - 1.2, middle - 0.225, x0 + 0.79, middle + 0.225)
    poly_contact(x0 - 0.9, middle)
    rect("Metal1", x0 - 1.2, middle - 0.225, x0 - 0.6, middle + 0.225)

    # drains into one bar between the devices, sources out to the rails
    rect("Metal1", x0 + 0.9, middle - 0.15, right, middle + 0.15)
    for index in range(nmos_fingers + 1):
        x = x0 + 0.07 + 0.83 * index
        if index % 2:
            rect("Metal1", x, y0 + low, x + 0.16, middle + 0.15)
        else:
            rect("Metal1", x, y0 - 1.3, x + 0.16, y0)
    for index in range(pmos_fingers + 1):
        x = x0 + 0.07 + 0.83 * index
        if index % 2:
            rect("Metal1", x, middle - 0.15, x + 0.16, y1)
        else:
            rect("Metal1", x, y1 + high, x + 0.16, y1 + high + 1.0)

    # well and substrate ties in one column right of the devices
    tie = x0 + 0.83 * max(nmos_fingers, pmos_fingers) + 1.3
    device("ptap1", tie, y0, w="1u", l=um(low))
    device("ntap1", tie, y1, w="1u", l=um(high))
    top.shapes(layout.layer(31, 0)).insert(
        pya.DBox(x0 - 0.62, y1 - 0.62, tie + 1.24, y1 + high + 0.62))
    rect("Metal1", tie + 0.08, y0 - 1.3, tie + 0.92, y0 + 0.5)
    rect("Metal1", tie + 0.08, y1 + high - 0.5, tie + 0.92, y1 + high + 1.0)
    edge = max(tie + 0.92, right - 1.5)
    vss = rect("Metal1", x0 + 0.07, y0 - 1.3, edge, y0 - 0.8)
    vdd = rect("Metal1", x0 + 0.07, y1 + high + 0.5, tie + 0.92, y1 + high + 1.0)

    return {"EN": pya.DBox(x0 - 1.2, middle - 0.225, x0 - 0.6, middle + 0.225),
            "ENB": pya.DBox(right - 1.5, middle - 0.15, right, middle + 0.15),
            "VDD": vdd, "VSS": vss}


#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------
# The RF row runs along the top edge, where the RF ports leave towards the
# match cell: RFI on the left, E1, C1, VC1, I2, E2, C2 and VC2 on top, RFO on
# the right. Each mirror hangs below its stage with its reference abutting the
# RF transistor, and the clamps sit at the bottom. Vertical links run on
# Metal4, the channel between mirrors and clamps on Metal3, and the bias ports
# leave on the left edge.

LEFT   = -14.0
RIGHT  = 304.0
ROW    = 150.0                       # y of the RF transistors
TOP    = ROW + 12.0
MIRROR = [36.2, 190.0]               # x of each mirror's reference
CLAMP  = [0.0, 157.0]                # x of each clamp's lower left corner
PINS   = [(94.0, 96.0), (97.0, 99.0)]  # IB1 and IB2 tracks
VSS    = (83.0, 86.0)
VDD    = (88.0, 92.0)


def drop(x1, y1, x2, y2):
    vias("Metal3", "Metal4", x1, y1, x2, y2)


# Each RF transistor grows to the left of its reference, into room that the
# emitter straps and coupling MIMs leave for these emitter counts only.
for name in ("xq1", "xq2"):
    model(CORE.device(name), "npn13g2")
stage1 = stage(MIRROR[0], ROW, fixed_count(CORE.device("xq1"), "nx", 6))
stage2 = stage(MIRROR[1], ROW, fixed_count(CORE.device("xq2"), "nx", 8))
mirror1 = mirror(MIRROR[0], ROW, CORE.instance("xmirror1"))
mirror2 = mirror(MIRROR[1], ROW, CORE.instance("xmirror2"))
clamp1 = clamp(CLAMP[0], 0.0, CORE.instance("xclamp1"))
clamp2 = clamp(CLAMP[1], 0.0, CORE.instance("xclamp2"))

#------------------------------------------------------------------------------
# Stage 1
#------------------------------------------------------------------------------

# Cin keeps its top right corner by Q1's base and grows to the left and down.
width, length = mim_size(CORE.device("xcin"), (6.0, 8.5), (29.0, 50.0))
cin = mim(snap(17.33 - width), snap(ROW - 3.67 - length), width, length)
rect("TopMetal1", LEFT, ROW - 12.0, cin["top"][1].left + 1.0, ROW - 8.0)
label("TopMetal1", "RFI", LEFT + 1.0, ROW - 10.0)

# B1 from Cin's bottom plate and from RB
base = stage1["B"][1]
rect("Metal5", cin["bottom"][1].right - 1.0, base.bottom, base.right, base.top)
rect("Metal3", base.right - 1.0, base.bottom, MIRROR[0] - 1.35, base.top)

# E1 on Metal3 to the left of Q1's collector stack, then up to the top edge
emitter = stage1["E"][1]
collector = stage1["C"][1]
strap = snap(collector.left - 1.0)
rect("Metal3", strap - 2.0, emitter.bottom, emitter.right, emitter.top)
rect("Metal3", strap - 2.0, emitter.bottom, strap, TOP)
label("Metal3", "E1", strap - 1.0, TOP - 1.0)

# C1 up to the top edge
rect("TopMetal1", collector.left, collector.bottom, collector.right, TOP)
label("TopMetal1", "C1", collector.center().x, TOP - 1.0)

# Rload1 from C1 to VC1, above the reference's ring
if CORE.has("xrload1"):
    load = CORE.device("xrload1")
    model(load, "rppd", "rsil")
    width = within(load.name + " w", snap(microns(load["w"])), 0.5, 4.0)
    length = within(load.name + " l", snap(microns(load["l"])), 0.5, 105.0)
    cell = pcell(load.model, w=um(width), l=um(length))

    # The PCell's outline keeps 0.61 um above the ring (pSD.b). The resistor
    # stands upright where its far head stays below the VC1 stack, and
    # otherwise lies along the top row.
    corner = (31.8, ROW + 4.39)
    outline = cell.dbbox()
    upright = corner[1] - outline.bottom + max(box.top for box in pins(cell)) <= ROW + 9.5
    rotation = 0 if upright else 90
    outline = outline.transformed(pya.DCplxTrans(1.0, rotation, False, 0, 0))
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(
        1.0, rotation, False, snap(corner[0] - outline.left), snap(corner[1] - outline.bottom))))
    heads = sorted(pin(instance), key=lambda box: box.bottom if upright else box.left)
    near, far = heads[0], heads[-1]
    rect("Metal1", collector.right - 1.0, near.bottom, near.right, near.top)
    if upright:
        strap = (far.left, far.right)
    else:
        strap = (far.left, far.left + 2.0)
        if strap[1] > 140.0:
            raise LayoutError(f"{load.name} of {length:g} um by {width:g} um reaches x = "
                              f"{strap[1]:g} um, past the top row's end at 140 um")
    rect("Metal1", strap[0], far.bottom, strap[1], ROW + 11.0)
    vias("Metal1", "Metal4", strap[0], ROW + 9.5, strap[1], ROW + 11.0)
    rect("Metal4", min(strap[0], 50.0), ROW + 9.5, max(strap[1], 58.0), ROW + 11.0)

#------------------------------------------------------------------------------
# Stage 2
#------------------------------------------------------------------------------

# Cis keeps its top right corner under the I2 strap and grows to the left
# and down, clear of mirror 1's CDLY.
width, length = mim_size(CORE.device("xcis"), (6.0, 6.5), (51.0, 50.0))
cis = mim(snap(159.0 - width), snap(ROW - 3.85 - length), width, length)
rect("TopMetal1", 152.0, ROW - 10.0, 158.0, TOP)
label("TopMetal1", "I2", 155.0, TOP - 1.0)

base = stage2["B"][1]
rect("Metal5", cis["bottom"][1].right - 1.0, base.bottom, base.right, base.top)
rect("Metal3", base.right - 1.0, base.bottom, MIRROR[1] - 1.35, base.top)

# E2 straight up to the top edge on Metal3 to Metal5, as wide as the gap
# between Cis and Q2's collector stack allows. Q2 carries 14 mA, and every pH
# of this strap adds to the match cell's emitter coil, so it is kept short.
emitter = stage2["E"][1]
collector = stage2["C"][1]
strap = (159.0, snap(collector.left - 1.0))
stack("Metal3", "Metal5", emitter.left, emitter.bottom, emitter.right, emitter.top)
for name in ("Metal3", "Metal4", "Metal5"):
    rect(name, strap[0], emitter.bottom, emitter.right, emitter.top)
    rect(name, strap[0], emitter.bottom, strap[1], TOP)
stack("Metal3", "Metal5", strap[0], emitter.bottom, strap[1], TOP)
label("Metal3", "E2", sum(strap) / 2, TOP - 1.0)

# C2 up to the top edge and across to Cout. Cout keeps its top left corner
# under the C2 strap and grows to the right and down.
rect("TopMetal1", collector.left, collector.bottom, collector.right, TOP)
label("TopMetal1", "C2", collector.center().x, TOP - 1.0)
width, length = mim_size(CORE.device("xcout"), (8.5, 8.5), (24.0, 21.3))
cout = mim(262.0, snap(ROW + 9.83 - length), width, length)
rect("TopMetal1", collector.left, ROW + 7.0, 270.0, ROW + 10.0)

# RFO from Cout's bottom plate to the right edge, with Rret to VSS
rect("Metal5", cout["bottom"][1].right - 1.0, ROW + 2.0, RIGHT, ROW + 4.0)
label("Metal5", "RFO", RIGHT - 1.0, ROW + 3.0)
ret = CORE.device("xrret")
model(ret, "rppd", "rsil")
width = within(ret.name + " w", snap(microns(ret["w"])), 0.5, 4.0)
length = within(ret.name + " l", snap(microns(ret["l"])), 1.0, 9.5)
ret = device(ret.model, 290.0, ROW - 6.0, w=um(width), l=um(length))
heads = sorted(pin(ret), key=lambda box: box.bottom)
rect("Metal1", heads[1].left, heads[1].bottom, heads[1].right, ROW + 4.0)
vias("Metal1", "Metal5", heads[1].left, ROW + 2.0, heads[1].right, ROW + 4.0)

# Rret's lower end meets Cdd's bottom plate at Cdd's top edge.
ceiling = snap(min(ROW - 11.0, cout["top"][1].bottom - 4.5))
rect("Metal1", heads[0].left, ceiling, heads[0].right, heads[0].top)

#------------------------------------------------------------------------------
# Supply decoupling
#------------------------------------------------------------------------------

# Cdd stands at least 4.5 um below Cout, so a long Cout moves it down. Its
# VDD and VSS straps end at least 1 um inside its bottom edge.
width, length = mim_size(CORE.device("xcdd"), (35.0, 30.0), (40.0, 45.0))
cdd = mim(262.0, snap(ceiling - length), width, length)
if not ROW - 56.0 - 1e-6 <= cdd["top"][1].bottom <= ROW - 51.0 + 1e-6:
    raise LayoutError(f"xcdd of {length:g} um below xcout of "
                      f"{cout['top'][1].height():g} um has its bottom edge at "
                      f"{cdd['top'][1].bottom:g} um, outside {ROW - 56.0:g} to {ROW - 51.0:g} um")
vias("Metal1", "Metal5", heads[0].left, ceiling, heads[0].right, ceiling + 1.5)
rect("TopMetal1", 290.0, VDD[0], 296.0, ROW - 50.0)
vias("Metal3", "TopMetal1", 290.0, VDD[0], 296.0, VDD[1])
rect("Metal5", 265.0, VSS[0], 270.0, ROW - 50.0)
vias("Metal3", "Metal5", 265.0, VSS[0], 270.0, VSS[1])

#------------------------------------------------------------------------------
# Channel
#------------------------------------------------------------------------------

rect("Metal3", LEFT, VDD[0], 296.0, VDD[1])
rect("Metal3", LEFT, VSS[0], 270.0, VSS[1])
label("Metal3", "VDD", LEFT + 1.0, sum(VDD) / 2)
label("Metal3", "VSS", LEFT + 1.0, sum(VSS) / 2)

# clamp tracks that both clamps share
for net in ("VSS", "ENB"):
    box = clamp1[net][1][1]
    rect("Metal3", box.left, box.bottom, CLAMP[1] + 2.0, box.top)

#------------------------------------------------------------------------------
# Bias links
#------------------------------------------------------------------------------

for index, (block, clamped, stage_x) in enumerate([(mirror1, clamp1, CLAMP[0]),
                                                    (mirror2, clamp2, CLAMP[1])]):
    for net in ("FEED", "ENB", "VSS"):
        upper = block[net][0][1]
        lower = clamped[net][0][1]
        rect("Metal4", upper.left, lower.bottom, upper.left + 2.0, upper.top)
        drop(upper.left, upper.bottom, upper.left + 2.0, upper.top)
        drop(upper.left, lower.bottom, upper.left + 2.0, lower.top)
    vss = mirror1["VSS"][0][1] if index == 0 else mirror2["VSS"][0][1]
    drop(vss.left, VSS[0], vss.left + 2.0, VSS[1])

    # follower drains fed along their bar from the channel's VDD bus
    bar = clamped["VDD"][1][1]
    rect("Metal4", stage_x + 120.0, bar.bottom, stage_x + 128.0, VDD[1])
    drop(stage_x + 120.0, bar.bottom, stage_x + 128.0, bar.top)
    drop(stage_x + 120.0, VDD[0], stage_x + 128.0, VDD[1])

# VC straps from each clamp's VC bar up to the top edge
for name, x, clamped in (("VC1", 50.0, clamp1), ("VC2", 205.0, clamp2)):
    bar = clamped["VC"][0][1]
    rect("Metal4", x, bar.bottom, x + 8.0, TOP)
    drop(x, bar.bottom, x + 8.0, bar.top)
    label("Metal4", name, x + 4.0, TOP - 1.0)

# Each IB pin leaves its mirror's pin switch downwards on Metal2 to a track
# of its own below the mirrors and runs out to the left edge. Each mirror's
# delay inverter takes VDD from the channel on Metal4.
for name, block, track in (("IB1", mirror1, PINS[0]), ("IB2", mirror2, PINS[1])):
    end = block["PIN"]
    rect("Metal2", end.left, track[0], end.right, end.top)
    vias("Metal2", "Metal3", end.left, track[0], end.right, track[1])
    rect("Metal3", LEFT, track[0], end.right, track[1])
    label("Metal3", name, LEFT + 1.0, sum(track) / 2)

    supply = block["SUPPLY"]
    rect("Metal4", supply.left, VDD[0], supply.right, supply.top)
    drop(supply.left, VDD[0], supply.right, VDD[1])

#------------------------------------------------------------------------------
# Enable
#------------------------------------------------------------------------------

sizes = {}
for name, pcell_name in (("xnen", "sg13_hv_nmos"), ("xpen", "sg13_hv_pmos")):
    device_ = CORE.device(name)
    model(device_, pcell_name)
    fixed(device_, "l", 0.45)
    fingers = device_.get("ng", 1)
    if fingers != int(fingers) or not 1 <= fingers <= 6:
        raise LayoutError(f"{name} has ng = {fingers:g}, but the driver holds 1 to 6 fingers")
    width = snap(microns(device_["w"]))
    within(f"{name} w / ng", width / fingers, 0.5, 12.0)
    sizes[name] = (width, int(fingers))
enable = driver(-11.0, 30.0, sizes["xnen"], sizes["xpen"], -3.0)
rect("Metal4", -10.0, enable["VDD"].bottom, -8.5, VDD[1])
vias("Metal1", "Metal4", -10.0, enable["VDD"].bottom, -8.5, enable["VDD"].top)
drop(-10.0, VDD[0], -8.5, VDD[1])

rect("Metal4", -6.5, VSS[1], -5.0, enable["VSS"].bottom)
vias("Metal1", "Metal4", -6.5, enable["VSS"].bottom, -5.0, enable["VSS"].top)
drop(-6.5, VSS[0], -5.0, VSS[1])

vias("Metal1", "Metal4", -4.5, enable["ENB"].bottom, -3.0, enable["ENB"].top)
box = clamp1["ENB"][0][1]
rect("Metal4", -4.5, box.bottom, -3.0, enable["ENB"].top)
rect("Metal3", -4.5, box.bottom, box.right, box.top)
drop(-4.5, box.bottom, -3.0, box.top)

rect("Metal1", LEFT, enable["EN"].bottom - 0.2, enable["EN"].right, enable["EN"].top + 0.2)
label("Metal1", "EN", LEFT + 0.5, enable["EN"].center().y)

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

layout.write(OUT)
