# =============================================================================
# core_ports.py  S-parameters of the core at the match cell's ports
# =============================================================================

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yerdar import model
from yerdar.touchstone import TouchstoneError, read_s2p, write_snp

# Every port that the match cell meets, in the file's order
PORTS = ("RFI", "E1", "C1", "VC1", "I2", "E2", "C2", "RFO", "VC2")

# The LNA's own grid. ngspice 45 inverts the port matrices of .sp by
# cofactor expansion, so a 9-port costs about 1.4 s a frequency point
# whatever the circuit, and the 1500 points about 36 minutes a corner.
START  = 0.1e9
STOP   = 150e9
POINTS = 1500
Z0     = 50.0

# An ngspice port loads the operating point with its z0, so every port sits
# behind a DC block and every DC path is a feed inductor. A feed of 1 H is
# 0.6 Gohm at 0.1 GHz. A block of 100 uF is 16 uohm there, and larger ones
# lose digits at 150 GHz (1 F gave errors of 3e-3 on a resistive 3-port,
# 100 uF 4e-7).
FEED_HENRY  = 1.0
BLOCK_FARAD = 1e-4

# The LNA's own two-port, with the match cell's losses sized at 76.5 GHz
LNA_VALID_GHZ = (72.0, 81.0)


class PortsError(Exception):
    pass


@dataclass(frozen=True)
class Feed:
    """A DC path between two nodes, open at RF, with its DC resistance."""
    name: str
    first: str
    second: str
    ohms: float = 0.0


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def vector_names(ports):
    return [f"{part}(S_{row}_{column})" for row in range(1, ports + 1)
            for column in range(1, ports + 1) for part in ("real", "imag")]


def deck(title, includes, circuit, nodes, feeds, result, probes=None,
         points=POINTS, start=START, stop=STOP):
    """An ngspice deck with one port at each node, in order, and a .sp sweep."""
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += list(circuit)

    lines += ["", "* DC feeds, open at RF"]
    for feed in feeds:
        if feed.ohms:
            lines.append(f"l{feed.name}  {feed.first}  {feed.name}_dc  {FEED_HENRY:g}")
            lines.append(f"r{feed.name}  {feed.name}_dc  {feed.second}  {feed.ohms:.9g}")
        else:
            lines.append(f"l{feed.name}  {feed.first}  {feed.second}  {FEED_HENRY:g}")

    lines += ["", "* Ports, each behind a DC block"]
    for number, node in enumerate(nodes, start=1):
        lines.append(f"vport{number}  port{number}  0  dc 0  ac 0  portnum={number}  z0={Z0:g}")
        lines.append(f"cport{number}  port{number}  {node}  {BLOCK_FARAD:g}")

    lines += ["", ".control", "set num_threads=1", "option numdgt=15"]
    if probes:
        lines.append("op")
        for name, expression in probes.items():
            lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [f"sp lin {points} {start:.9g} {stop:.9g}",
              "let points = length(frequency)",
              f"if points eq {points}",
              "  set wr_singlescale",
              "  set wr_vecnames",
              f"  wrdata {result} {' '.join(vector_names(len(nodes)))}",
              "end",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, result):
    """ngspice on one deck in folder; returns its log, and the result must exist."""
    folder = Path(folder)
    path = folder / name
    path.write_text(text)
    (folder / result).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                             stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if run.returncode != 0:
        raise PortsError(f"ngspice stopped with {run.returncode} on {path}, see {log}")
    for marker in ("Error", "error:"):
        if marker in output:
            raise PortsError(f"{log}: '{marker}' in the log")
    if not (folder / result).is_file():
        raise PortsError(f"{path.name} wrote no {result}, see {log}")
    return output


def read_matrix(path, ports, points=POINTS):
    """Frequencies and S (points by ports by ports) from the deck's wrdata file."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise PortsError(f"{path} is empty")
    expected = ["frequency"] + vector_names(ports)
    if lines[0].split() != expected:
        raise PortsError(f"{path}: the header does not name the {ports}-port vectors in order")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise PortsError(f"{path}:{number}: {len(words)} columns, {len(expected)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PortsError(f"{path}:{number}: a column is not a number") from None
    if len(rows) != points:
        raise PortsError(f"{path}: {len(rows)} frequencies, {points} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PortsError(f"{path}: non-finite value")
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(rows), ports, ports)
    return data[:, 0], s


#------------------------------------------------------------------------------
# Core
#------------------------------------------------------------------------------

# The match cell feeds the collectors from the clamps, returns the emitters to
# ground and gives the RF ports their DC level. Without it the core has no
# bias, so each of those paths is a 1 H feed, open at RF, and the ports see
# the core alone. The chokes and emitter coils keep the DC resistance that
# the LNA's benches give them (their Q = 15 loss at 76.5 GHz), so the bias
# is the LNA's. I2 takes C1's DC level, as through the interstage coil.
def core_feeds(match):
    """The DC paths that the match cell gives the core."""
    return [Feed("choke1",   "vc1", "c1",  model.loss_resistance(match["l_choke1"])),
            Feed("choke2",   "vc2", "c2",  model.loss_resistance(match["l_choke2"])),
            Feed("emitter",  "e1",  "0",   model.loss_resistance(match["l_emitter"])),
            Feed("emitter2", "e2",  "0",   model.loss_resistance(match["l_emitter2"])),
            Feed("input",    "rfi", "0"),
            Feed("inter",    "i2",  "c1"),
            Feed("output",   "rfo", "0")]


CORE = ["xcore  rfi  e1  c1  vc1  i2  e2  c2  rfo  vc2  vdd  0  ib1  ib2  en  yerdar_core",
        "vdd    vdd  0    {vdd}",
        "ven    en   vdd  0",
        "ib1    0    ib1  {stage1_ie*ptat}",
        "ib2    0    ib2  {stage2_ie*ptat}",
        "",
        "* Newton from the initial guess does not converge on the extracted core,",
        "* so the operating point starts with gmin stepping.",
        ".option reltol=1e-4 noopiter"]

BIAS = {"ic1_ma": "i(lchoke1)*1e3",
        "ic2_ma": "i(lchoke2)*1e3",
        "idd_ma": "-i(vdd)*1e3"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PortsError(f"{name} is not set; run this through signoff")
    return value


def core(root, run, header, netlist, corner):
    match = model.read_match((root / "cells" / "yerdar_match.spice").read_text())
    text = deck("Yerdar core alone, S-parameters at the match cell's ports",
                [header, netlist, root / "cells" / "yerdar_params.spice"],
                CORE, [port.lower() for port in PORTS], core_feeds(match),
                "core_ports.txt", probes=BIAS)
    log = simulate(run, "core_ports.sp", text, "core_ports.txt")
    freq, s = read_matrix(run / "core_ports.txt", len(PORTS))

    out = run / f"yerdar_core_{corner}.s9p"
    write_snp(out, freq, s, Z0, [
        f"Yerdar core (yerdar_core), extracted layout, corner {corner}",
        f"Ports 1 to {len(PORTS)}: {' '.join(PORTS)}, each against VSS",
        "The core alone, without the match cell, biased as inside the LNA.",
        "VDD, IB1, IB2 and EN come from ideal sources, EN high.",
        "Written by yerdar.core_ports from ngspice .sp through signoff sim."])
    return log, s


def main():
    root = Path.cwd()
    run = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    try:
        log, s = core(root, run, environment("SIGNOFF_HEADER"),
                      environment("SIGNOFF_NETLIST"), corner)
    except (PortsError, TouchstoneError, model.ModelError) as error:
        print(f"core_ports: {error}", file=sys.stderr)
        sys.exit(1)

    for line in log.splitlines():
        if any(line.startswith(f"{name} = ") for name in BIAS):
            print(line)
    print(f"ports = {s.shape[1]}")
    print(f"points = {s.shape[0]}")


#------------------------------------------------------------------------------
# LNA two-port
#------------------------------------------------------------------------------

def label_lna(source, out, corner):
    """The sparam bench's fixed-loss two-port, read strictly and written with its range."""
    low, high = LNA_VALID_GHZ
    network = read_s2p(source, fmin=low * 1e9, fmax=high * 1e9)
    write_snp(out, network.freq, network.s, network.z0, [
        f"Yerdar LNA (yerdar_lna), RFIN to RFOUT, extracted core in the lumped match cell, "
        f"corner {corner}",
        f"Valid from {low:g} to {high:g} GHz only. The match cell's Q = 15 losses are sized",
        "at 76.5 GHz, so below the band its Q falls under 15 and above it Q rises.",
        f"Copied by yerdar.core_ports from {Path(source).name} of the sparam bench."])


if __name__ == "__main__":
    if sys.argv[1:2] == ["lna"]:
        if len(sys.argv) != 5:
            sys.exit("usage: python3 -m yerdar.core_ports lna SOURCE.s2p OUT.s2p CORNER")
        try:
            label_lna(*sys.argv[2:])
        except TouchstoneError as error:
            sys.exit(f"core_ports: {error}")
    else:
        main()
