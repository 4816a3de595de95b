# =============================================================================
# test_spice_params.py  Tests of the SPICE parameter reader
# =============================================================================

from pathlib import Path

import pytest

from yerdar.spice_params import Expression, SpiceError, read_netlist, spice_number

CELLS = Path(__file__).resolve().parent.parent / "cells"

PARAMS = """\
* shared settings
.param width  = 1u
.param res    = 2k
"""

NETLIST = """\
.include params.spice

.subckt divider TOP BOT k=0.25 r=10k
.param head   = {35*(width + 12e-9)/260}
.param lupper = {(1 - k)*r*(width + 12e-9)/260 - head}
XRUP    TOP   MID   BOT   rppd  w={width}  l={lupper}
XRDN    MID   BOT   BOT   rppd  w={width}
+       l={k*r*(width + 12e-9)/260 - head}
XC      MID   BOT         cap_cmim  w=8u  l=8u   ; bypass
.ends divider

.subckt top A B
xplain  a     b     divider
xhalf   a     b     divider  k=0.5  r={2*res}
.ends top
"""


def write(folder, text, name="cell.spice"):
    (folder / "params.spice").write_text(PARAMS)
    path = folder / name
    path.write_text(text)
    return path


#------------------------------------------------------------------------------
# Numbers and expressions
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("54p", 54e-12), ("1.5meg", 1.5e6), ("2k", 2e3),
                                         ("125.37m", 0.12537), ("-3e-3", -3e-3), ("7", 7.0),
                                         ("10uF", 10e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["p54", "", "1.5.2", "k"])
def test_spice_number_garbled(text):
    with pytest.raises(SpiceError):
        spice_number(text)


@pytest.mark.parametrize("text, value", [
    ("(rb - 70e-6/wide)*(wide + 12e-9)/260", 7.5121538e-6),
    ("2 + 3*4 - 6/3", 12.0),
    ("-2**2", -4.0),
    ("2**3**2", 512.0),
    ("2^-1", 0.5),
    ("min(rb, 3k) - max(1, 2)", 1998.0),
    ("rb > 1k ? 2u : 3u", 2e-6),
    ("rb < 1k ? 2u : wide == 1u ? 5 : 6", 5.0),
    ("sqrt(abs(-16)) + ln(exp(2))", 6.0),
    ("10 % 4", 2.0),
])
def test_expression(text, value):
    values = {"rb": 2e3, "wide": 1e-6}
    assert Expression(text, "test").evaluate(values) == pytest.approx(value, rel=1e-7)


@pytest.mark.parametrize("text", ["2*(3", "2 +", "rb rb", "ln(1, 2)", "log(2)", "3 ? 1",
                                  "", "2 $ 3"])
def test_expression_garbled(text):
    with pytest.raises(SpiceError):
        Expression(text, "test")


def test_expression_undefined():
    with pytest.raises(SpiceError, match="'nope' is not defined"):
        Expression("2*nope", "test").evaluate({})


def test_expression_domain():
    with pytest.raises(SpiceError):
        Expression("ln(0 - 1)", "test").evaluate({})
    with pytest.raises(SpiceError):
        Expression("1/(rb - rb)", "test").evaluate({"rb": 2e3})


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

def test_default_and_override(tmp_path):
    top = read_netlist(write(tmp_path, NETLIST)).scope("top")
    head = 35 * 1.012e-6 / 260

    plain = top.instance("xplain")
    assert plain["k"] == 0.25
    assert plain.device("XRUP")["l"] == pytest.approx(0.75 * 10e3 * 1.012e-6 / 260 - head)
    assert plain.device("XRDN")["l"] == pytest.approx(0.25 * 10e3 * 1.012e-6 / 260 - head)
    assert plain.device("XC")["w"] == pytest.approx(8e-6)

    # k from the instance, r from a global through the instance's expression
    half = top.instance("xhalf")
    assert half["r"] == pytest.approx(4e3)
    assert half.device("XRUP")["l"] == pytest.approx(0.5 * 4e3 * 1.012e-6 / 260 - head)
    assert half.device("xrdn").model == "rppd"
    assert half.device("XRDN").name == "xhalf/XRDN"


def test_unknown_override(tmp_path):
    text = NETLIST.replace("k=0.5  r={2*res}", "k=0.5  q=1")
    top = read_netlist(write(tmp_path, text)).scope("top")
    with pytest.raises(SpiceError, match="no parameter q"):
        top.instance("xhalf")


def test_undefined_name(tmp_path):
    text = NETLIST.replace("{(1 - k)*r", "{(1 - k)*rr")
    top = read_netlist(write(tmp_path, text)).scope("top")
    with pytest.raises(SpiceError, match="'rr' is not defined"):
        top.instance("xplain")


@pytest.mark.parametrize("old, new", [
    ("l={lupper}", "l={lupper"),
    (".param head   = {35*", ".parm head   = {35*"),
    (".param lupper = {(1 - k)", ".param lupper {(1 - k)"),
    ("w=8u  l=8u", "w=8u  l=8 u"),
    (".ends divider", ""),
    ("260 - head}\nXC", "260 -}\nXC"),
])
def test_garbled_line(tmp_path, old, new):
    assert old in NETLIST
    with pytest.raises(SpiceError, match=r"cell\.spice"):
        read_netlist(write(tmp_path, NETLIST.replace(old, new)))


def test_missing_include(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    with pytest.raises(SpiceError, match="params.spice"):
        read_netlist(path)


def test_missing_element(tmp_path):
    top = read_netlist(write(tmp_path, NETLIST)).scope("top")
    assert not top.instance("xplain").has("XRMID")
    with pytest.raises(SpiceError, match="no element XRMID"):
        top.instance("xplain").device("XRMID")


#------------------------------------------------------------------------------
# The project's cells
#------------------------------------------------------------------------------

def test_core_cells():
    core = read_netlist(CELLS / "yerdar_core.spice").scope("yerdar_core")
    for name in ("xclamp1", "xclamp2"):
        clamp = core.instance(name)

        # The divider's three bodies and heads, with the top switch's
        # on-resistance, make up its 5.5 kohm.
        lengths = [clamp.device(part)["l"] for part in ("XRTOP", "XRMID", "XRBOT")]
        heads = 3 * 35 * 2.012e-6 / 260
        switch = clamp["rswitch"] * 2.012e-6 / 260
        assert sum(lengths) + heads + switch == pytest.approx(5.5e3 * 2.012e-6 / 260)

        # The switch's own on-resistance runs from 22 to 54 ohm over the corners.
        assert 22 <= clamp["rswitch"] <= 54
        assert clamp.device("XMFOL")["w"] == pytest.approx(100 * clamp.device("XMREP")["w"])

    # The mirror's emitter resistor sets the copy to n ie / 100.
    for name, stage in (("xmirror1", "stage1"), ("xmirror2", "stage2")):
        mirror = core.instance(name)
        resistance = (mirror.device("XREMIT")["l"] * 260 / 1.012e-6) + 70
        current = core[f"{stage}_step"] / resistance
        assert current == pytest.approx(core[f"{stage}_n"] * core[f"{stage}_ie"] / 100)
