# =============================================================================
# test_twopass.py  Deck rewriting of the two-pass runner
# =============================================================================

import pytest

from yerdar import twopass

DECK = """Title line
.include cells.spice
.option method=gear reltol=1e-4 klu gmin=1e-11
.option klu
vdd vdd 0 3.3
.control
set num_threads=1
option method=gear klu rshunt=1e12
tran 1n 1u
echo "figure_v = 1"
.endc
.end
"""


def test_klu_taken_out():
    text = twopass.without_klu(DECK)
    assert "klu" not in text.lower()
    assert ".option method=gear reltol=1e-4 gmin=1e-11" in text
    assert "option method=gear rshunt=1e12" in text


def test_operating_point_deck():
    text = twopass.operating_point(twopass.without_klu(DECK))
    assert "tran" not in text
    assert "echo" not in text
    assert text.count(".control") == 1
    assert "op\nwrnodev op.ic\n" in text
    assert text.rstrip().endswith(".end")
    assert "vdd vdd 0 3.3" in text


def test_nodesets_keep_named_nets(tmp_path):
    path = tmp_path / "op.ic"
    path.write_text("* Intermediate Transient Solution\n"
                    ".ic v(xlna.vc1) = 1.27\n"
                    ".ic v(xlna.xcore.xclamp1_top) = 3.58\n"
                    ".ic v(xlna.xcore.xclamp1.top) = 3.58\n"
                    ".ic v(xlna.xcore.x12.dt) = 0\n"
                    ".ic v(xlna.xcore.x263.nr1#i1) = 1.0\n"
                    ".ic v(xlna.xcore.x0.n1) = 0.5\n"
                    ".ic v(vdd) = 3.3\n")
    lines = twopass.nodesets(path).splitlines()
    assert lines == [".nodeset v(xlna.vc1) = 1.27",
                     ".nodeset v(xlna.xcore.xclamp1_top) = 3.58",
                     ".nodeset v(xlna.xcore.xclamp1.top) = 3.58"]


def test_nodesets_refuse_an_empty_file(tmp_path):
    path = tmp_path / "op.ic"
    path.write_text("* nothing\n")
    with pytest.raises(twopass.TwoPassError):
        twopass.nodesets(path)


def test_expand_leaves_out_listed_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(".include mirror.spice\n.include params.spice\n"
                                                 ".subckt core a\n.ends core\n")
    (tmp_path / "cells" / "mirror.spice").write_text(".include params.spice\n"
                                                   ".subckt mirror a\n.ends mirror\n")
    (tmp_path / "cells" / "params.spice").write_text(".param x = 1\n")
    (tmp_path / "benches" / "b.sp").write_text("Title\n.include ../cells/core.spice\n"
                                               ".include ../cells/mirror.spice\nr1 a 0 1\n")
    lines = twopass.expand(tmp_path / "benches" / "b.sp", {"mirror"})
    assert lines == ["Title", ".param x = 1", ".subckt core a", ".ends core", "r1 a 0 1"]
    lines = twopass.expand(tmp_path / "benches" / "b.sp", {"mirror", "core"})
    assert lines == ["Title", ".param x = 1", "r1 a 0 1"]


def test_expand_refuses_a_missing_include(tmp_path):
    (tmp_path / "b.sp").write_text("Title\n.include nothere.spice\n")
    with pytest.raises(twopass.TwoPassError):
        twopass.expand(tmp_path / "b.sp", set())
