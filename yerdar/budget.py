# =============================================================================
# budget.py  Gain, noise and compression budget at 76.5 GHz
# =============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from yerdar.figures import FiguresError, read_figures

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

REQUIRED = ("temp_c", "ptat", "nfmin1_db", "gass1_db", "ft1_ghz",
            "nfmin2_db", "gass2_db", "ft2_ghz")

INPUT_LOSS_DB      = 0.6
INTERSTAGE_LOSS_DB = 0.8
OUTPUT_LOSS_DB     = 0.8

STAGE1_P1DB_DBM = -10.4
STAGE2_P1DB_DBM = 3.8

S21_MIN_DB    = 8.0
NF_MAX_DB     = 7.0
IP1DB_MIN_DBM = -17.0

T0_K = 290.0

# -----------------------------------------------------------------------------
# Cascade
# -----------------------------------------------------------------------------


@dataclass
class Element:
    name: str
    gain_db: float
    nf_db: float
    ft_ghz: float | None = None


@dataclass
class Budget:
    elements: list
    total_gain_db: list
    total_nf_db: list
    shares: list
    gain_db: float
    nf_db: float
    gain_c2_db: float
    ip1db_dbm: float


def db(ratio):
    return 10 * math.log10(ratio)


def linear(decibels):
    return 10 ** (decibels / 10)


def passive(name, loss_db, temp_k):
    factor = 1 + (linear(loss_db) - 1) * temp_k / T0_K
    return Element(name, -loss_db, db(factor))


def elements(figures):
    temp_k = figures["temp_c"] + 273.15
    if temp_k <= 0:
        raise ValueError(f"temp_c = {figures['temp_c']} is below absolute zero")
    return [
        passive("input line", INPUT_LOSS_DB, temp_k),
        Element("stage 1", figures["gass1_db"], figures["nfmin1_db"], figures["ft1_ghz"]),
        passive("interstage", INTERSTAGE_LOSS_DB, temp_k),
        Element("stage 2", figures["gass2_db"], figures["nfmin2_db"], figures["ft2_ghz"]),
        passive("output line", OUTPUT_LOSS_DB, temp_k),
    ]


def input_p1db(gain_c2_db, ptat):
    # P1 is applied at the amplifier input, with no credit for the input
    # line's loss ahead of stage 1, so the result errs low by at most 0.6 dB.
    if ptat <= 0:
        raise ValueError(f"ptat = {ptat} must be positive")
    p1_mw = linear(STAGE1_P1DB_DBM + 20 * math.log10(ptat))
    p2_mw = linear(STAGE2_P1DB_DBM + 20 * math.log10(ptat))
    return db(1 / (1 / p1_mw + linear(gain_c2_db) / p2_mw))


def corner_budget(figures):
    chain = elements(figures)

    gain = 1.0
    factor = 1.0
    contributions, total_gain_db, total_nf_db = [], [], []
    for element in chain:
        added = (linear(element.nf_db) - 1) / gain
        contributions.append(added)
        factor += added
        gain *= linear(element.gain_db)
        total_gain_db.append(db(gain))
        total_nf_db.append(db(factor))

    excess = factor - 1
    shares = [added / excess for added in contributions] if excess > 0 else [0.0] * len(chain)
    gain_db = db(gain)
    gain_c2_db = gain_db + OUTPUT_LOSS_DB
    return Budget(chain, total_gain_db, total_nf_db, shares, gain_db, db(factor),
                  gain_c2_db, input_p1db(gain_c2_db, figures["ptat"]))

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------


def report(corner, figures, budget):
    lines = [f"Corner {corner}: {figures['temp_c']:.1f} C, ptat {figures['ptat']:.4f}", ""]

    lines.append(f"{'element':<13}{'fT GHz':>8}{'gain dB':>10}{'NF dB':>8}"
                 f"{'total gain dB':>15}{'total NF dB':>13}")
    for element, total_gain, total_nf in zip(budget.elements, budget.total_gain_db,
                                             budget.total_nf_db):
        ft = "" if element.ft_ghz is None else f"{element.ft_ghz:.1f}"
        lines.append(f"{element.name:<13}{ft:>8}{element.gain_db:>10.2f}{element.nf_db:>8.2f}"
                     f"{total_gain:>15.2f}{total_nf:>13.2f}")
    lines.append("")

    lines.append(f"{'result':<16}{'value':>9}{'limit':>11}{'margin':>9}")
    rows = [
        ("S21 dB", budget.gain_db, f">= {S21_MIN_DB:.1f}", budget.gain_db - S21_MIN_DB),
        ("NF dB", budget.nf_db, f"<= {NF_MAX_DB:.1f}", NF_MAX_DB - budget.nf_db),
        ("input P1dB dBm", budget.ip1db_dbm, f">= {IP1DB_MIN_DBM:.1f}",
         budget.ip1db_dbm - IP1DB_MIN_DBM),
    ]
    for name, value, limit, margin in rows:
        lines.append(f"{name:<16}{value:>9.2f}{limit:>11}{margin:>9.2f}")
    lines.append(f"{'gain to C2 dB':<16}{budget.gain_c2_db:>9.2f}")
    lines.append("")

    lines.append("share of F - 1")
    for element, share in zip(budget.elements, budget.shares):
        lines.append(f"{element.name:<13}{100 * share:>8.1f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yerdar.budget",
                                     description="LNA budget at 76.5 GHz, one corner a file")
    parser.add_argument("files", nargs="+", metavar="CORNER.txt")
    arguments = parser.parse_args(argv)

    corners = []
    for path in arguments.files:
        try:
            figures = read_figures(path, REQUIRED)
            corners.append((Path(path).stem, figures, corner_budget(figures)))
        except FiguresError as error:
            print(f"budget: {error}", file=sys.stderr)
            return 1
        except ValueError as error:
            print(f"budget: {path}: {error}", file=sys.stderr)
            return 1

    print("\n\n".join(report(*corner) for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
