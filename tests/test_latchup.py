# =============================================================================
# test_latchup.py  Every part of the drawn core's N+ near a substrate tie
# =============================================================================
# The kit's rule LU.b: no part of N+ Activ in PWell lies more than 20 um from
# a P+ substrate tie. The kit's deck flags only an N+ region that reaches no
# grown tie at all, so a long device with one end near a tie passes there;
# this check flags each part beyond 20 um. KLayout draws and reads every
# layout here, so it must be on the machine. A missing tool fails the case.

import json
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Run under KLayout: the parts of N+ in PWell that lie beyond 20 um of every
# substrate tie, as boxes in um. The ties grow in 40 octagonal steps of
# 0.5 um, as in the kit's deck, which keeps the reach close to a circle.
PROBE = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.top_cell()

def region(number, datatype):
    index = layout.find_layer(number, datatype)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))

activ, psd, nsd_block = region(1, 0), region(14, 0), region(7, 21)
nwell, pwell_block = region(31, 0), region(46, 21)
pwell = pya.Region(cell.bbox()) - pwell_block - nwell
nplus = (activ - (psd + nsd_block)) & pwell
reach = (activ & psd) & pwell
for step in range(40):
    reach = reach.sized(round(0.5 / layout.dbu), 1)
far = nplus - reach
far.merge()
boxes = [[round(value * layout.dbu, 3) for value in
          (box.left, box.bottom, box.right, box.top)]
         for box in (polygon.bbox() for polygon in far.each())]
open(out, "w").write(json.dumps(boxes))
"""

# Run under KLayout: a cell with the given boxes, each [layer, datatype,
# left, bottom, right, top] in um.
SYNTHETIC = """
import json
import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for number, datatype, *box in json.loads(open(shapes).read()):
    cell.shapes(layout.layer(number, datatype)).insert(pya.DBox(*box))
layout.write(gds)
"""


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def klayout(script, folder, **values):
    path = shutil.which("klayout")
    assert path, "klayout is not on the PATH, so the latch-up reach cannot be checked"
    command = [path, "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=str(folder))
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, f"klayout failed:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}"


def far_parts(gds, folder):
    probe = folder / "probe.py"
    probe.write_text(PROBE)
    out = folder / "far.json"
    klayout(probe, folder, gds=gds, out=out)
    return json.loads(out.read_text())


def case(folder, shapes):
    script = folder / "synthetic.py"
    script.write_text(SYNTHETIC)
    listing = folder / "shapes.json"
    listing.write_text(json.dumps(shapes))
    gds = folder / "case.gds"
    klayout(script, folder, shapes=listing, gds=gds)
    return far_parts(gds, folder)


# A 1 by 40 um N+ strip in PWell, and a 1 by 1 um P+ tie with its pSD
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
STRIP = [[*ACTIV, 0.0, 0.0, 1.0, 40.0]]


def tie(x, y):
    return [[*ACTIV, x, y, x + 1.0, y + 1.0], [*PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1]]


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_strip_tied_at_one_end(tmp_path):
    """The strip's far end, beyond 20 um of a tie at its foot, is found."""
    parts = case(tmp_path, STRIP + tie(3.0, 0.0))
    assert len(parts) == 1
    left, bottom, right, top = parts[0]
    assert 20.5 < bottom < 21.5 and top == 40.0 and (left, right) == (0.0, 1.0)


def test_strip_tied_at_both_ends(tmp_path):
    assert case(tmp_path, STRIP + tie(3.0, 0.0) + tie(3.0, 39.0)) == []


def test_tie_in_nwell_does_not_count(tmp_path):
    """P+ inside NWell is no substrate tie, so the whole strip is far."""
    well = [[*NWELL, 2.0, 38.0, 5.0, 41.0]]
    parts = case(tmp_path, STRIP + tie(3.0, 0.0) + tie(3.0, 39.0) + well)
    assert len(parts) == 1 and 20.5 < parts[0][1] < 21.5


#------------------------------------------------------------------------------
# Drawn core
#------------------------------------------------------------------------------

def test_drawn_core(tmp_path):
    gds = tmp_path / "yerdar_core.gds"
    klayout(ROOT / "layout" / "yerdar_core.py", tmp_path, out=gds)
    assert far_parts(gds, tmp_path) == []
