# =============================================================================
# twopass.py  KLU transient decks started from a Sparse operating point
# =============================================================================
# Run as a command bench: python3 -m yerdar.twopass BENCH [POST], from the
# project's root, with signoff's SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST. A command bench takes no post script of its own, so POST
# names the module whose main() measures the run folder afterwards.
#
# The extracted core's switches, many parallel fingers in deep triode, leave
# KLU's operating point without a solution at some corners, where Sparse
# finds it. A deck whose operating point fails is therefore run again from
# .nodeset values that a Sparse operating point gives, and if that fails too,
# wholly under Sparse. The transient itself is the deck's own either way.

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

OP_FAILED = ("Transient op failed", "could not be simulated successfully",
             "simulation(s) aborted")
ERRORS = ("Error", "error:", "Timestep too small")
FIGURE = re.compile(r"^[a-z_0-9]+ = \S+$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NODE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$")


class TwoPassError(Exception):
    pass


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def ngspice(run, deck):
    """ngspice on one deck in the run folder; returns its log."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    return result.returncode, text


def op_failed(text):
    return any(marker in text for marker in OP_FAILED)


def without_klu(text):
    """The deck with KLU taken out of every option line, so Sparse solves it."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\s*\.?option", line, re.IGNORECASE):
            line = re.sub(r"\s+klu\b", "", line, flags=re.IGNORECASE)
            if re.fullmatch(r"\s*\.?options?\s*", line, re.IGNORECASE):
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def operating_point(text):
    """The deck's netlist with a control block that only writes the operating point."""
    netlist = re.sub(r"^\.control\b.*?^\.endc\b", "", text, flags=re.MULTILINE | re.DOTALL)
    netlist = re.sub(r"^\.end\s*$", "", netlist, flags=re.MULTILINE)
    return (netlist + ".control\nset num_threads=1\nop\nwrnodev op.ic\n.endc\n.end\n")


def nodesets(path):
    """.nodeset lines for the named nets inside the LNA.

    Device-internal nodes (a '#', a thermal node, or an extracted device's
    own node) are left out, because KLU cannot add an element for them."""
    lines = []
    for raw in path.read_text().splitlines():
        match = NODE.match(raw.strip())
        if not match:
            continue
        name, value = match.groups()
        if not name.startswith("xlna.") or "#" in name or name.endswith(".dt"):
            continue
        if re.search(r"\.x\d+\.", name):
            continue
        lines.append(f".nodeset v({name}) = {value}")
    if not lines:
        raise TwoPassError(f"{path}: no node voltages to start from")
    return "\n".join(lines) + "\n"


def solve(run, deck):
    """Run the deck; from a Sparse operating point if KLU finds none."""
    code, text = ngspice(run, deck)
    if not op_failed(text):
        return code, text, "klu"

    source = deck.read_text()
    first = run/f"{deck.stem}_op.sp"
    first.write_text(operating_point(without_klu(source)))
    (run/"op.ic").unlink(missing_ok=True)
    code, first_text = ngspice(run, first)
    if code != 0 or not (run/"op.ic").is_file():
        raise TwoPassError(f"the Sparse operating point of {deck.name} failed, see "
                           f"{first.with_suffix('.log')}")
    (run/f"{deck.stem}_op.ns").write_text(nodesets(run/"op.ic"))

    title, rest = source.split("\n", 1)
    second = run/f"{deck.stem}_from_op.sp"
    second.write_text(f"{title}\n.include {deck.stem}_op.ns\n{rest}")
    code, text = ngspice(run, second)
    if not op_failed(text):
        return code, text, "klu from the Sparse operating point"

    third = run/f"{deck.stem}_sparse.sp"
    third.write_text(without_klu(source))
    code, text = ngspice(run, third)
    return code, text, "sparse"


def check(code, text, deck):
    if code != 0:
        raise TwoPassError(f"ngspice stopped with {code} on {deck}")
    for marker in ERRORS:
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise TwoPassError(f"{deck}: {line.strip()}")


# -----------------------------------------------------------------------------
# Deck as signoff builds it
# -----------------------------------------------------------------------------

def expand(path, listed, seen=None, own=True):
    """A file's text with its includes inlined. A listed cell's own lines come
    from the netlist instead, but the files it includes (the shared bias
    settings, for one) are still inlined."""
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            if own:
                lines.append(line)
            continue
        target = (path.parent/match.group(1)).resolve()
        if target in seen:
            continue
        if not target.is_file():
            raise TwoPassError(f"{path}: no file {match.group(1)}")
        seen.add(target)
        lines += expand(target, listed, seen, target.stem not in listed)
    return lines


def build(root, run, bench, header, netlist):
    """benches/BENCH.sp behind the corner's header and the cells' netlist."""
    source = root/"benches"/f"{bench}.sp"
    listed = set(SUBCKT.findall(Path(netlist).read_text()))
    lines = expand(source, listed)
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    deck = run/"run.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TwoPassError(f"{name} is not set; run this through signoff as a command bench")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        raise TwoPassError("usage: python3 -m yerdar.twopass BENCH [POST]")
    root = Path.cwd()
    run = Path(environment("SIGNOFF_DIR"))
    deck = build(root, run, argv[0], environment("SIGNOFF_HEADER"),
                 environment("SIGNOFF_NETLIST"))
    code, text, how = solve(run, deck)
    (run/"run.log").write_text(text)
    (run/"solver.txt").write_text(how + "\n")
    check(code, text, deck.name)
    for line in text.splitlines():
        if FIGURE.match(line.strip()):
            print(line.strip())
    sys.stdout.flush()
    if len(argv) == 2 and importlib.import_module(argv[1]).main():
        raise TwoPassError(f"{argv[1]} found no figures in {run}")


if __name__ == "__main__":
    try:
        main()
    except (TwoPassError, OSError) as failure:
        print(f"twopass: {failure}", file=sys.stderr)
        sys.exit(1)
