# =============================================================================
# test_layout_sizes.py  Drawn core against re-sized cells
# =============================================================================
# Each case draws and extracts a copy of the project, so make, KLayout with
# the kit and signoff must be on the machine. A missing tool fails the case.

import shutil
import subprocess
from pathlib import Path

import pytest

from yerdar.spice_params import read_netlist, spice_number

ROOT   = Path(__file__).resolve().parent.parent
COPIED = ("cells", "layout", "yerdar", "signoff", "Makefile")


#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH, so the drawn core cannot be checked"
    return path


def project(folder):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name} does not hold '{old}' once"
    path.write_text(text.replace(old, new))


def draw_and_extract(folder):
    tool("klayout")
    commands = ([tool("make"), "layout"],
                [tool("signoff"), "extract", "signoff/yerdar_core.toml"])
    for command in commands:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, (f"{' '.join(command[1:])} failed:\n"
                                     f"{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    return (folder / "build" / "extracted" / "yerdar_core.spice").read_text()


def between(netlist, model, first, second):
    """Sizes of every extracted device of one model from net first to net second."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if model not in words[1:]:
            continue
        index = words.index(model)
        if {first, second} == set(words[1:3]):
            found.append({key: spice_number(value) for key, value in
                          (word.split("=", 1) for word in words[index + 1:])})
    assert found, f"the extracted core has no {model} from {first} to {second}"
    return found


def schematic(folder):
    return read_netlist(folder / "cells" / "yerdar_core.spice").scope("yerdar_core")


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

def test_divider_ratio(tmp_path):
    folder = project(tmp_path)
    edit(folder / "cells" / "yerdar_params.spice",
         ".param divider_k  = 0.355", ".param divider_k  = 0.330")
    netlist = draw_and_extract(folder)

    # Clamp 1's ratio sits 62.0 mV / 3.6 V above the shared one.
    clamp = schematic(folder).instance("xclamp1")
    middle = clamp.device("XRMID")["l"]
    lower = clamp.device("XRBOT")["l"]
    assert middle == pytest.approx(6.232e-6, rel=2e-3)
    assert lower == pytest.approx(14.507e-6, rel=2e-3)

    drawn = between(netlist, "rppd", "xclamp1_t", "xclamp1_m")
    assert sum(device["l"] for device in drawn) == pytest.approx(middle, rel=1e-3)
    drawn = between(netlist, "rppd", "xclamp1_m", "VSS")
    assert sum(device["l"] for device in drawn) == pytest.approx(lower, rel=1e-3)


def test_interstage_and_load(tmp_path):
    folder = project(tmp_path)
    core = folder / "cells" / "yerdar_core.spice"
    edit(core, "xcis     i2    b2    cap_cmim  w=9u      l=9u",
         "xcis     i2    b2    cap_cmim  w=16.33u  l=16.33u")

    # The core has no Rload1 now, but the script still draws one from its line.
    edit(core, "xrret    rfo   vss   vss   rppd  w=1u  l=7.51u",
         "xrload1  c1    vc1   vss   rsil  w=0.5u  l=72.6u\n"
         "xrret    rfo   vss   vss   rppd  w=1u  l=7.51u")
    netlist = draw_and_extract(folder)

    # 400 fF between I2 and Q2's base
    cis = between(netlist, "cap_cmim", "I2", "b2")
    assert len(cis) == 1
    assert cis[0]["w"] * cis[0]["l"] * 1.5e-3 == pytest.approx(400e-15, rel=1e-3)

    # 1 kohm of rsil across choke 1, laid along the top row
    load = between(netlist, "rsil", "C1", "VC1")
    assert len(load) == 1
    assert load[0]["l"] == pytest.approx(72.6e-6, rel=1e-3)
    assert load[0]["w"] == pytest.approx(0.5e-6, rel=1e-3)


def followers(netlist, output):
    """Widths of the extracted fingers between VDD and one clamp's output."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if "sg13_hv_nmos" in words[1:] and {words[1], words[3]} == {"VDD", output}:
            sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            found.append(spice_number(sizes["w"]))
    return found


def test_follower_fingers(tmp_path):
    folder = project(tmp_path)
    netlist = draw_and_extract(folder)

    # ten wide fingers a follower, against one narrow replica
    assert followers(netlist, "VC1") == pytest.approx([30e-6] * 10, rel=1e-3)
    assert followers(netlist, "VC2") == pytest.approx([70e-6] * 10, rel=1e-3)
    for index, width in ((1, 3e-6), (2, 7e-6)):
        replica = between(netlist, "sg13_hv_nmos", f"xclamp{index}_m", f"xclamp{index}_g")
        assert [device["w"] for device in replica] == pytest.approx([width], rel=1e-3)


@pytest.mark.parametrize("fingers, message", [
    ("4", "xclamp1/XMFOL w / ng is 75 um"),
    ("5", "xclamp1/XMFOL has ng = 5"),
])
def test_follower_not_drawn(tmp_path, fingers, message):
    folder = project(tmp_path)
    edit(folder / "cells" / "yerdar_clamp.spice",
         ".param fingers = 10", f".param fingers = {fingers}")
    run = subprocess.run([tool("make"), "layout"], cwd=folder, capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (folder / "build" / "layout" / "yerdar_core.gds").exists()
