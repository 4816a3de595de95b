# =============================================================================
# test_noise_post.py  Noise shares from a synthetic print of noise1
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from yerdar.noise_post import KT4R, element_of

ROOT = Path(__file__).resolve().parents[1]
UNIT = 1e-18

# Sub-source powers in units of 1e-18 V^2/Hz, 100 in all. The MOS repeats its
# flicker name, as an OSDI model does.
SCHEMATIC = {
    "q.xlna.xcore.xq1.qnpn13g2": [("ic", 30.0), ("rb", 6.0), ("rbi", 4.0)],
    "r.xlna.xcore.xq1.rsub": [("thermal", 2.0), ("1overf", 0.0)],
    "r.xlna.xmatch.rinput": [("thermal", 25.0), ("1overf", 0.0)],
    "n.xlna.xcore.xrload1.nr1": [("body thermal noise", 15.0),
                                 ("end 1 resistance thermal noise", 5.0)],
    "n.xlna.xcore.xmirror1.xrb.nr1": [("body thermal noise", 8.0)],
    "n.xlna.xcore.xclamp1.xmfol.nsg13_hv_nmos": [("flicker", 1.0), ("flicker", 1.0),
                                                 ("idid", 3.0)],
}
SCHEMATIC_SHARES = {"q1": 42.0, "input": 25.0, "interstage": 20.0, "base1": 8.0,
                    "clamps": 5.0, "q2": 0.0, "mirror1": 0.0, "rest": 0.0}

CORE = """\
* extracted core
.subckt yerdar_core RFI E1 C1 VC1 I2 C2 RFO VC2 VDD VSS IB1 IB2 EN
Xq1 C1 b1 E1 VSS npn13g2 nx=4
Xmirror1_XQREF xmirror1_c xmirror1_bref VSS VSS npn13g2 nx=1
X3 b1 xmirror1_c VSS rppd l=7.51u w=1u b=0
X4 feed1 net_1_5 VSS rppd l=41u w=0.5u b=0
X5 net_1_5 VSS VSS rppd l=41u w=0.5u b=0
X6 RFI b1 cap_cmim l=16.33u
+ w=16.33u
X7 VDD VSS cap_cmim l=40u w=40u
Rfloat0 net_9 0 1e15
Cw0 C1 E1 1e-15
.ends
"""
EXTRACTED = {
    "q.xlna.xcore.xq1.qnpn13g2": [("ic", 50.0)],
    "q.xlna.xcore.xmirror1_xqref.qnpn13g2": [("ic", 1.0)],
    "n.xlna.xcore.x3.nr1": [("body thermal noise", 10.0)],
    "n.xlna.xcore.x4.nr1": [("body thermal noise", 3.0)],
    "n.xlna.xcore.x5.nr1": [("body thermal noise", 3.0)],
    "r.xlna.xcore.x6.r1": [("thermal", 20.0)],
    "r.xlna.xcore.x7.r1": [("thermal", 4.0)],
    "r.xlna.xcore.rfloat0": [("thermal", 9.0)],
}
EXTRACTED_SHARES = {"q1": 50.0, "mirror1": 1.0, "base1": 10.0, "clamps": 6.0,
                    "input": 20.0, "rest": 13.0}


def sources_text(devices, added=1.0, scale=1.0, frequency=76.5e9):
    """A print of noise1 whose added noise is added times 4kTR at the input."""
    total = sum(power for parts in devices.values() for _, power in parts) * UNIT * scale
    lines = [f"frequency = {frequency:.10e}",
             f"inoise_spectrum = {math.sqrt(added * KT4R):.10e}"]
    for device, parts in devices.items():
        power = sum(value for _, value in parts) * UNIT
        lines.append(f"onoise_{device} = {math.sqrt(power):.10e}")
        for suffix, value in parts:
            lines.append(f"onoise_{device}_{suffix} = {math.sqrt(value * UNIT):.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    return "\n".join(lines) + "\n"


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "yerdar.noise_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def case(tmp_path, text, netlist=None):
    (tmp_path / "noise_sources.txt").write_text(text)
    if netlist is not None:
        (tmp_path / "cells.spice").write_text(netlist)
    return tmp_path


def assert_fails(result, message):
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# known answers
def test_schematic_shares(tmp_path):
    values = figures(run_post(case(tmp_path, sources_text(SCHEMATIC))))
    for group, share in SCHEMATIC_SHARES.items():
        assert values[f"share_{group}_pct"] == pytest.approx(share, abs=1e-6), group
    assert values["share_sum_pct"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("first, second", [(30.0, 12.0), (12.0, 30.0)])
def test_unequal_shares_both_orders(tmp_path, first, second):
    devices = {"q.xlna.xcore.xq1.qnpn13g2": [("ic", first)],
               "q.xlna.xcore.xq2.qnpn13g2": [("ic", second)],
               "r.xlna.xmatch.rchoke2": [("thermal", 58.0)]}
    values = figures(run_post(case(tmp_path, sources_text(devices))))
    assert values["share_q1_pct"] == pytest.approx(first, abs=1e-6)
    assert values["share_q2_pct"] == pytest.approx(second, abs=1e-6)
    assert values["share_output_pct"] == pytest.approx(58.0, abs=1e-6)


def test_extracted_shares_by_nets(tmp_path):
    values = figures(run_post(case(tmp_path, sources_text(EXTRACTED), CORE)))
    for group, share in EXTRACTED_SHARES.items():
        assert values[f"share_{group}_pct"] == pytest.approx(share, abs=1e-6), group


def test_table_and_noise_figure_without(tmp_path):
    # F - 1 = 1, so removing Q1's 42 % gives 10 log10(1.58) and Q1 alone 1.42
    folder = case(tmp_path, sources_text(SCHEMATIC, added=1.0))
    figures(run_post(folder))
    lines = (folder / "noise_shares.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split() for line in lines if line and not line.startswith("#")}
    assert float(rows["q1"][1]) == pytest.approx(42.0, abs=1e-3)
    assert float(rows["q1"][2]) == pytest.approx(10 * math.log10(1.58), abs=1e-4)
    assert float(rows["q1"][3]) == pytest.approx(10 * math.log10(2 / 1.58), abs=1e-4)
    assert float(rows["q1"][4]) == pytest.approx(10 * math.log10(1.42), abs=1e-4)
    assert float(rows["input"][4]) == pytest.approx(10 * math.log10(1.25), abs=1e-4)
    elements = [line.split() for line in lines if line.startswith("xlna.")]
    assert [row[0] for row in elements[:3]] == ["xlna.xcore.xq1", "xlna.xmatch.rinput",
                                                "xlna.xcore.xrload1"]
    assert float(elements[0][2]) == pytest.approx(42.0, abs=1e-4)
    start = lines.index(next(line for line in lines if line.startswith("sub-source of")))
    parts = [line.rsplit(None, 1) for line in lines[start + 1:start + 6]]
    assert parts == [["qnpn13g2 ic", "30.00000"], ["qnpn13g2 rb", "6.00000"],
                     ["qnpn13g2 rbi", "4.00000"], ["rsub thermal", "2.00000"],
                     ["rsub 1overf", "0.00000"]]
    detailed = [line.split()[2] for line in lines if line.startswith("sub-source of")]
    assert detailed == ["xlna.xcore.xq1", "xlna.xmatch.rinput", "xlna.xcore.xrload1"]


def test_element_of():
    assert element_of("q.xlna.xcore.xq1.qnpn13g2") == "xlna.xcore.xq1"
    assert element_of("r.xlna.xmatch.rinput") == "xlna.xmatch.rinput"
    assert element_of("n.xlna.xcore.xmirror1.xrb.nr1") == "xlna.xcore.xmirror1.xrb"
    assert element_of("r.xlna.xcore.rfloat0") == "xlna.xcore.rfloat0"
    assert element_of("rsrc") == "rsrc"


# refused inputs
def test_missing_file(tmp_path):
    assert_fails(run_post(tmp_path), "noise_sources.txt is missing")


def test_empty_file(tmp_path):
    assert_fails(run_post(case(tmp_path, "\n")), "empty file")


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace(" = 1.", " = 1.x", 1), "is not a number"),
    (lambda text: text.replace(" = ", " ", 3), "not a 'name = value' line"),
    (lambda text: text.replace("onoise_spectrum", "onoise_total"), "no onoise_spectrum"),
    (lambda text: text + "boltzmann = 1.38e-23\n", "unexpected vector"),
])
def test_garbled_file(tmp_path, cut, message):
    assert_fails(run_post(case(tmp_path, cut(sources_text(SCHEMATIC)))), message)


def test_total_that_does_not_close(tmp_path):
    assert_fails(run_post(case(tmp_path, sources_text(SCHEMATIC, scale=1.05))), "add up to")


def test_sub_sources_against_device_total(tmp_path):
    text = sources_text(SCHEMATIC).replace("qnpn13g2_ic = ", "qnpn13g2_ic = 2", 1)
    assert_fails(run_post(case(tmp_path, text)), "sub-sources of q.xlna.xcore.xq1.qnpn13g2")


def test_wrong_frequency(tmp_path):
    assert_fails(run_post(case(tmp_path, sources_text(SCHEMATIC, frequency=72e9))),
                 "frequency")


def test_noisy_source_refused(tmp_path):
    devices = dict(SCHEMATIC, rsrc=[("thermal", 10.0)])
    assert_fails(run_post(case(tmp_path, sources_text(devices))), "outside the LNA")


def test_unknown_element_refused(tmp_path):
    devices = dict(SCHEMATIC, **{"r.xlna.xmatch.rnew": [("thermal", 1.0)]})
    assert_fails(run_post(case(tmp_path, sources_text(devices))), "has no group")


def test_extracted_without_netlist(tmp_path):
    assert_fails(run_post(case(tmp_path, sources_text(EXTRACTED))), "cells.spice is missing")
    netlist = CORE.replace("X7 VDD VSS cap_cmim l=40u w=40u\n", "")
    assert_fails(run_post(case(tmp_path, sources_text(EXTRACTED), netlist)), "no instance x7")
