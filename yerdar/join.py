# =============================================================================
# join.py  An N-port joined with a lumped R, L and C subcircuit
# =============================================================================

import sys
from pathlib import Path

import numpy as np

from yerdar.spice_params import Expression, SpiceError, logical_lines, split_assignments, unwrap
from yerdar.touchstone import TouchstoneError, read_s2p, read_snp

GROUND = "0"


class JoinError(Exception):
    pass


#------------------------------------------------------------------------------
# Lumped subcircuit
#------------------------------------------------------------------------------

def lumped(path, name, overrides=None, ground="VSS"):
    """(kind, first, second, value) of every R, L and C of one subcircuit.

    A resistor's ac= value, where it has one, is the one taken, as in ngspice's
    AC and S-parameter analyses. The ground port becomes node 0.
    """
    overrides = {key.lower(): value for key, value in (overrides or {}).items()}
    values, elements, found = {}, [], False
    try:
        for where, text in logical_lines(path):
            card = text.split()[0].lower()
            if card == ".subckt":
                head, defaults = split_assignments(text[len(card):], where)
                if found or head[0].lower() != name.lower():
                    continue
                found = True
                unknown = set(overrides) - {key for key, _ in defaults}
                if unknown:
                    raise JoinError(f"{where}: {name} has no parameter {' '.join(sorted(unknown))}")
                for key, expression in defaults:
                    values[key] = overrides.get(key, expression.evaluate(values))
            elif not found:
                continue
            elif card == ".ends":
                break
            elif card == ".param":
                for key, expression in split_assignments(text[len(card):], where)[1]:
                    values[key] = expression.evaluate(values)
            else:
                elements.append(element(text, where, values, ground.lower()))
    except SpiceError as error:
        raise JoinError(str(error)) from None
    if not found:
        raise JoinError(f"{path} holds no subcircuit {name}")
    return elements


def element(text, where, values, ground):
    words = text.split()
    kind = words[0][0].lower()
    if kind not in "rlc" or len(words) < 4 or "=" in words[3]:
        raise JoinError(f"{where}: '{text}' is no two-node R, L or C with a value")
    parameters = dict(split_assignments(" ".join(words[4:]), where)[1]) if words[4:] else {}
    written = parameters.get("ac") if kind == "r" else None
    if written is None:
        written = Expression(unwrap(words[3], where), where)
    value = written.evaluate(values)
    if not value > 0:
        raise JoinError(f"{where}: {words[0]} is not positive")
    nodes = [GROUND if node.lower() == ground else node.lower() for node in words[1:3]]
    return kind, nodes[0], nodes[1], value


def admittance(kind, value, frequency):
    omega = 2 * np.pi * frequency
    if kind == "r":
        return 1 / value
    if kind == "c":
        return 1j * omega * value
    return 1 / (1j * omega * value)


#------------------------------------------------------------------------------
# Join
#------------------------------------------------------------------------------

def join(freq, s, z0, ports, elements, outer):
    """S at the outer nodes of the N-port (ports named in its order) and the elements.

    Every port of the N-port and every outer node must be a node of the
    elements, and the outer ports see z0.
    """
    ports = [port.lower() for port in ports]
    outer = [node.lower() for node in outer]
    nodes = sorted({node for _, first, second, _ in elements for node in (first, second)} - {GROUND})
    missing = [node for node in ports + outer if node not in nodes]
    if missing:
        raise JoinError(f"the elements do not reach {' '.join(missing)}")
    if s.shape[1:] != (len(ports), len(ports)):
        raise JoinError(f"{len(ports)} port names for a {s.shape[1]}-port")
    index = {node: number for number, node in enumerate(nodes)}
    outside = [index[node] for node in outer]
    inside = [index[node] for node in nodes if node not in outer]
    placed = [index[port] for port in ports]

    result = []
    identity = np.eye(len(ports))
    for point, frequency in enumerate(freq):
        y = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for kind, first, second, value in elements:
            branch = admittance(kind, value, frequency)
            for node in (first, second):
                if node != GROUND:
                    y[index[node], index[node]] += branch
            if GROUND not in (first, second):
                y[index[first], index[second]] -= branch
                y[index[second], index[first]] -= branch
        y[np.ix_(placed, placed)] += (identity - s[point]) @ np.linalg.inv(identity + s[point]) / z0

        # the inner nodes eliminated, then S at the outer ports
        reduced = (y[np.ix_(outside, outside)] - y[np.ix_(outside, inside)]
                   @ np.linalg.solve(y[np.ix_(inside, inside)], y[np.ix_(inside, outside)]))
        unit = np.eye(len(outer))
        result.append((unit - z0 * reduced) @ np.linalg.inv(unit + z0 * reduced))
    return np.array(result)


#------------------------------------------------------------------------------
# Core and match against the LNA
#------------------------------------------------------------------------------

def check_lna(core_file, lna_file, root=None):
    """Largest |S| difference between the core's 9-port joined with the match cell and the LNA."""
    from yerdar.core_ports import PORTS

    core = read_snp(core_file, ports=len(PORTS))
    lna = read_s2p(lna_file)
    if len(core.freq) != len(lna.freq) or not np.allclose(core.freq, lna.freq, rtol=1e-9):
        raise JoinError(f"{core_file} and {lna_file} hold different frequencies")
    if core.z0 != lna.z0:
        raise JoinError(f"{core_file} and {lna_file} have different reference impedances")

    # the sparam bench's two-port has the losses sized at 76.5 GHz
    elements = lumped(Path(root or Path.cwd()) / "cells" / "yerdar_match.spice", "yerdar_match",
                      {"fq": 76.5e9, "fdc": 76.5e9})
    joined = join(core.freq, core.s, core.z0, PORTS, elements, ["RFIN", "RFOUT"])
    return float(np.abs(joined - lna.s).max())


LIMIT = 1e-4


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m yerdar.join CORE.s9p LNA.s2p")
    try:
        difference = check_lna(*sys.argv[1:])
    except (JoinError, TouchstoneError) as error:
        sys.exit(f"join: {error}")
    print(f"join_difference = {difference:.3g}")
    if not difference <= LIMIT:
        sys.exit(f"join: the core's 9-port in the match cell differs from the LNA's "
                 f"two-port by {difference:.3g}, more than {LIMIT:g}")


if __name__ == "__main__":
    main()
