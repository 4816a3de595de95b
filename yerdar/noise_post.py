# =============================================================================
# noise_post.py  Shares of the added output noise by element and group
# =============================================================================

import math
import re
import sys
from dataclasses import dataclass

from yerdar.post import PostError, run_folder

SOURCES_FILE = "noise_sources.txt"
NETLIST_FILE = "cells.spice"
TABLE_FILE   = "noise_shares.txt"
F0_HZ        = 76.5e9
KT4R         = 4 * 1.380649e-23 * 290 * 50
CLOSURE_PCT  = 0.1
DEVICE_TOL   = 1e-3
DETAIL_PCT   = 10

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

GROUPS = {
    "q1":         "Q1",
    "q2":         "Q2",
    "input":      "input stub, input line, emitter coil and Cin",
    "base1":      "Q1's base resistor",
    "mirror1":    "mirror 1 without its base resistor",
    "interstage": "choke 1, interstage coil, Rload1 and Cis",
    "base2":      "Q2's base resistor",
    "mirror2":    "mirror 2 without its base resistor",
    "emitter2":   "Q2's emitter coil",
    "output":     "choke 2, output line, output stub, Cout and Rret",
    "clamps":     "both collector clamps",
    "rest":       "decoupling MIM, enable inverter and the rest",
}

# Levels of the project's own cells. A device directly inside one is an
# element itself, and a device further down belongs to the kit instance
# just below the deepest own level.
OWN_LEVELS = {"xlna", "xlna.xmatch", "xlna.xcore", "xlna.xcore.xmirror1",
              "xlna.xcore.xmirror2", "xlna.xcore.xclamp1", "xlna.xcore.xclamp2"}

NAMED = {
    "xlna.xcore.xq1":           "q1",
    "xlna.xcore.xq2":           "q2",
    "xlna.xmatch.rstub_in":     "input",
    "xlna.xmatch.rinput":       "input",
    "xlna.xmatch.remitter":     "input",
    "xlna.xcore.xcin":          "input",
    "xlna.xcore.xmirror1.xrb":  "base1",
    "xlna.xcore.xmirror2.xrb":  "base2",
    "xlna.xmatch.rchoke1":      "interstage",
    "xlna.xmatch.rinter":       "interstage",
    "xlna.xcore.xrload1":       "interstage",
    "xlna.xcore.xcis":          "interstage",
    "xlna.xmatch.remitter2":    "emitter2",
    "xlna.xmatch.rchoke2":      "output",
    "xlna.xmatch.routput":      "output",
    "xlna.xmatch.rstub_out":    "output",
    "xlna.xcore.xcout":         "output",
    "xlna.xcore.xrret":         "output",
    "xlna.xcore.xcdd":          "rest",
    "xlna.xcore.xpen":          "rest",
    "xlna.xcore.xnen":          "rest",
}

PREFIXES = [("xlna.xcore.xmirror1", "mirror1"), ("xlna.xcore.xmirror2", "mirror2"),
            ("xlna.xcore.xclamp", "clamps")]

# The extraction names its devices by number, so those of the core are
# grouped by the nets they touch. Segments of one resistor meet on unnamed
# nets (net_...), and such a chain is judged by the named nets at its ends.
SIGNATURES = [
    ({"b1", "xmirror1_c"}, "base1"),
    ({"b2", "xmirror2_c"}, "base2"),
    ({"rfi", "b1"},        "input"),
    ({"c1", "vc1"},        "interstage"),
    ({"i2", "b2"},         "interstage"),
    ({"c2", "rfo"},        "output"),
    ({"rfo"},              "output"),
]
NET_RULES = [(re.compile(r"xmirror1_.*|ib1"), "mirror1"),
             (re.compile(r"xmirror2_.*|ib2"), "mirror2"),
             (re.compile(r"xclamp[12]_.*|feed[12]|vc[12]"), "clamps")]
GROUND = {"vss", "0"}

# -----------------------------------------------------------------------------
# Noise sources
# -----------------------------------------------------------------------------


@dataclass
class Sources:
    frequency: float
    input_density: float
    output_density: float
    devices: dict
    parts: dict


def read_sources(path):
    """Per-device output noise power from ngspice's print of noise1."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PostError(f"{path} is missing") from None

    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S.*?) = (\S+)", line.strip())
        if not match:
            raise PostError(f"{path}:{number}: not a 'name = value' line: '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PostError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise PostError(f"{path}:{number}: {value} is not a noise density")
        entries.append((match.group(1).lower(), value, number))
    if not entries:
        raise PostError(f"{path}: empty file")

    scalars = {}
    noise = []
    for name, value, number in entries:
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            if name in scalars:
                raise PostError(f"{path}:{number}: {name} is given twice")
            scalars[name] = value
        elif name.startswith("onoise_"):
            noise.append((name[len("onoise_"):], value))
        else:
            raise PostError(f"{path}:{number}: unexpected vector {name}")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in scalars:
            raise PostError(f"{path}: no {name}")
    if abs(scalars["frequency"] / F0_HZ - 1) > 1e-6:
        raise PostError(f"{path}: frequency is {scalars['frequency']:.6g} Hz, "
                        f"expected {F0_HZ:.6g}")
    if scalars["onoise_spectrum"] <= 0:
        raise PostError(f"{path}: the output noise is zero")

    devices, parts = device_powers(path, noise, scalars["onoise_spectrum"] ** 2)
    return Sources(scalars["frequency"], scalars["inoise_spectrum"],
                   scalars["onoise_spectrum"], devices, parts)


def device_powers(path, noise, total_power):
    """Sum each device's sub-sources and check them against its own total."""
    names = {name for name, _ in noise}
    parents = {}
    for name in names:
        start = name.rfind(".") + 1
        cuts = [cut for cut in range(len(name) - 1, start, -1)
                if name[cut] == "_" and name[:cut] in names]
        if cuts:
            parents[name] = name[:cuts[0]]

    # A device whose total is given carries sub-sources below it. The names
    # of one device's sub-sources can repeat (an OSDI model's flicker), so
    # every line counts.
    totals = {name: value for name, value in noise if name not in parents}
    summed = {name: 0.0 for name in totals}
    parts = {name: {} for name in totals}
    for name, value in noise:
        if name in parents:
            owner = parents[name]
            if owner in parents:
                raise PostError(f"{path}: sub-source {name} lies under another sub-source")
            summed[owner] += value ** 2
            part = name[len(owner) + 1:]
            parts[owner][part] = parts[owner].get(part, 0.0) + value ** 2

    powers = {}
    for name, total in totals.items():
        if not any(parents.get(other) == name for other in parents):
            raise PostError(f"{path}: device {name} has no sub-sources")
        if abs(summed[name] - total ** 2) > DEVICE_TOL * total ** 2 + 1e-9 * total_power:
            raise PostError(f"{path}: the sub-sources of {name} add up to "
                            f"{math.sqrt(summed[name]):.6g}, its total is {total:.6g}")
        powers[name] = summed[name]
    return powers, parts

# -----------------------------------------------------------------------------
# Elements
# -----------------------------------------------------------------------------


def element_of(device):
    """Instance path of the element that a noise device belongs to."""
    head, _, path = device.partition(".")
    if not path:
        return device
    if len(head) != 1:
        raise PostError(f"device {device} is not named as ngspice names one")
    parts = path.split(".")
    depth = max(level for level in range(len(parts))
                if level == 0 or ".".join(parts[:level]) in OWN_LEVELS)
    return ".".join(parts[:depth + 1])


def read_core(path):
    """Nets and cell of every instance in yerdar_core, by lower-case name."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PostError(f"{path} is missing, and the core's devices are grouped by its nets") \
            from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    instances, inside = {}, False
    for line in lines:
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[:2] == [".subckt", "yerdar_core"]:
            inside = True
        elif tokens[0] == ".ends" and inside:
            return instances
        elif inside and tokens[0][0] in "xr":
            plain = [token for token in tokens[1:] if "=" not in token]
            nets = plain[:-1] if tokens[0][0] == "x" else plain[:2]
            instances[tokens[0]] = nets
    raise PostError(f"{path}: no whole subcircuit yerdar_core")


def chains(instances):
    """Named nets of each instance's chain of unnamed nets."""
    owner = {name: name for name in instances}

    def root(name):
        while owner[name] != name:
            owner[name] = owner[owner[name]]
            name = owner[name]
        return name

    first = {}
    for name, nets in instances.items():
        for net in nets:
            if net.startswith("net_"):
                if net in first:
                    owner[root(name)] = root(first[net])
                else:
                    first[net] = name

    named = {}
    for name, nets in instances.items():
        named.setdefault(root(name), set()).update(
            net for net in nets if not net.startswith("net_") and net not in GROUND)
    return {name: named[root(name)] for name in instances}


def group_by_nets(nets):
    for signature, group in SIGNATURES:
        if nets == signature:
            return group
    for pattern, group in NET_RULES:
        if any(pattern.fullmatch(net) for net in nets):
            return group
    return "rest"


class Grouper:
    def __init__(self, netlist_path):
        self.netlist_path = netlist_path
        self.core = None

    def nets(self, element):
        if self.core is None:
            instances = read_core(self.netlist_path)
            self.core = (instances, chains(instances))
        instances, named = self.core
        name = element.rsplit(".", 1)[1]
        if name not in instances:
            raise PostError(f"{self.netlist_path}: no instance {name} in yerdar_core")
        return named[name]

    def group(self, element):
        """Group name and, for a device grouped by its nets, those nets."""
        if element in NAMED:
            return NAMED[element], None
        for prefix, group in PREFIXES:
            if element.startswith(prefix):
                return group, None
        if element.startswith("xlna.xcore.") and element.count(".") == 2:
            nets = self.nets(element)
            return group_by_nets(nets), nets
        if "." not in element:
            raise PostError(f"{element} makes noise outside the LNA; the source and "
                            f"load must be noiseless")
        raise PostError(f"element {element} has no group")

# -----------------------------------------------------------------------------
# Shares
# -----------------------------------------------------------------------------


@dataclass
class Element:
    name: str
    group: str
    share_pct: float
    nets: set
    devices: list


def shares(sources, grouper):
    total_power = sources.output_density ** 2
    powers, devices = {}, {}
    for device, power in sources.devices.items():
        element = element_of(device)
        powers[element] = powers.get(element, 0.0) + power
        devices.setdefault(element, []).append(device)

    elements = []
    for name, power in powers.items():
        group, nets = grouper.group(name)
        elements.append(Element(name, group, 100 * power / total_power, nets,
                                sorted(devices[name])))
    elements.sort(key=lambda element: (-element.share_pct, element.name))

    closure = sum(element.share_pct for element in elements)
    if abs(closure - 100) > CLOSURE_PCT:
        raise PostError(f"the devices add up to {closure:.4f} % of the output noise")

    groups = {group: 0.0 for group in GROUPS}
    for element in elements:
        groups[element.group] += element.share_pct
    return groups, elements, closure


def noise_figure_db(factor):
    return 10 * math.log10(factor)


def with_share(sources, share_pct):
    """Noise figure with only a share of the added noise left."""
    added = sources.input_density ** 2 / KT4R
    return noise_figure_db(1 + added * share_pct / 100)


def table(sources, groups, elements, closure):
    nf_db = with_share(sources, 100)
    lines = [f"# Shares of the added output noise at {sources.frequency / 1e9:g} GHz",
             f"# output noise {sources.output_density:.6g} V/rtHz, noise figure "
             f"{nf_db:.4f} dB, devices sum to {closure:.4f} %",
             "",
             f"{'group':<12}{'share_pct':>11}{'nf_without_db':>15}{'cost_db':>9}"
             f"{'nf_alone_db':>13}  contents"]
    for group, share in sorted(groups.items(), key=lambda item: -item[1]):
        rest = with_share(sources, 100 - share)
        lines.append(f"{group:<12}{share:>11.3f}{rest:>15.4f}{nf_db - rest:>9.4f}"
                     f"{with_share(sources, share):>13.4f}  {GROUPS[group]}")

    width = max(len(element.name) for element in elements) + 2
    lines += ["", f"{'element':<{width}}{'group':<12}{'share_pct':>11}  nets"]
    for element in elements:
        nets = " ".join(sorted(element.nets)) if element.nets is not None else ""
        lines.append(f"{element.name:<{width}}{element.group:<12}"
                     f"{element.share_pct:>11.5f}  {nets}".rstrip())

    total_power = sources.output_density ** 2
    for element in elements:
        if element.share_pct < DETAIL_PCT:
            continue
        lines += ["", f"{'sub-source of ' + element.name:<48}{'share_pct':>11}"]
        found = [(device, part, power) for device in element.devices
                 for part, power in sources.parts[device].items()]
        for device, part, power in sorted(found, key=lambda item: -item[2]):
            label = f"{device.rsplit('.', 1)[1]} {part}"
            lines.append(f"{label:<48}{100 * power / total_power:>11.5f}")
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = run_folder()
        sources = read_sources(folder / SOURCES_FILE)
        groups, elements, closure = shares(sources, Grouper(folder / NETLIST_FILE))
        (folder / TABLE_FILE).write_text(table(sources, groups, elements, closure),
                                         encoding="utf-8")
    except (PostError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for group, share in groups.items():
        print(f"share_{group}_pct = {share:.6g}")
    print(f"share_sum_pct = {closure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
