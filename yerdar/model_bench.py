# =============================================================================
# model_bench.py  Block runs, model card and model against transistors
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from yerdar import model
from yerdar.model import ModelError

CARD  = "yerdar_lna_fit.model"
OSDI  = "yerdar_lna.osdi"
TITLE = {"model_blocks": "Yerdar model block runs",
         "model_compression": "Yerdar model stage compression",
         "model_lna": "Yerdar model comparison, transistor LNA",
         "model_sp": "Yerdar model comparison, Verilog-A model",
         "model_tone": "Yerdar model long compression sweep",
         "model_twotone": "Yerdar model two-tone sweep"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff")
    return value


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def deck(root, run, bench, includes, lines=()):
    """The bench's deck behind its includes, written into the run folder."""
    source = (root/"benches"/f"{bench}.sp").read_text().splitlines()
    if not source or source[0].strip() != TITLE[bench]:
        raise ModelError(f"benches/{bench}.sp must open with its title '{TITLE[bench]}'")
    text = [TITLE[bench]]
    text += [f".include {path}" for path in includes]
    text += list(lines)
    text += source[1:]
    path = run/f"{bench}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(run, path, outputs):
    """ngspice on one deck; every output file must then exist."""
    for name in outputs:
        (run/name).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped with {result.returncode} on {path.name}, see {log}")
    # gmin stepping clears a singular matrix at EN low, so only errors count
    for marker in ("Error", "error:", "Timestep too small"):
        if marker in text:
            raise ModelError(f"{log}: '{marker}' in the log")
    for name in outputs:
        if not (run/name).is_file():
            raise ModelError(f"{path.name} wrote no {name}, see {log}")


def compile_model(root, run):
    source = root/"model"/"yerdar_lna.va"
    result = subprocess.run(["openvaf", str(source), "-o", str(run/OSDI)],
                            capture_output=True, text=True)
    (run/"openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run/OSDI).is_file():
        raise ModelError(f"openvaf failed on {source}, see {run/'openvaf.log'}")


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def build(root, run, header, netlist):
    """Block runs, then the model card; returns the parameters."""
    match = model.read_match(Path(netlist).read_text())
    params = root/"cells"/"yerdar_params.spice"
    feeds = [f".param r_choke1   = {model.loss_resistance(match['l_choke1']):.9g}",
             f".param r_choke2   = {model.loss_resistance(match['l_choke2']):.9g}",
             f".param r_emitter  = {model.loss_resistance(match['l_emitter']):.9g}",
             f".param r_emitter2 = {model.loss_resistance(match['l_emitter2']):.9g}"]
    includes = [header, netlist, params]

    blocks = deck(root, run, "model_blocks", includes, feeds)
    simulate(run, blocks, ["blocks_bias.txt", "blocks_y.txt"])
    compression = deck(root, run, "model_compression", includes, feeds)
    simulate(run, compression, ["blocks_compression.dat"])

    bias = model.read_pairs(run/"blocks_bias.txt", model.BIAS_NAMES + ("i_ib1", "i_ib2"))
    admittances = model.read_admittances(run/"blocks_y.txt")

    data = np.loadtxt(run/"blocks_compression.dat", skiprows=1, ndmin=2)
    if data.shape[1] != 5:
        raise ModelError("blocks_compression.dat must hold time and four voltages")
    found = re.search(r"^\.param\s+settle\s*=\s*(\S+)", compression.read_text(), re.MULTILINE)
    if not found:
        raise ModelError(f"{compression} sets no settle time")
    settle = model.spice_number(found.group(1))
    peaks = {}
    for stage, (vin, vout) in {1: (1, 2), 2: (3, 4)}.items():
        amplitude, gain = model.gain_curve(data[:, 0], data[:, vin], data[:, vout],
                                           model.F0, settle)
        peaks[stage] = model.compression_peak(amplitude, gain)

    values = model.model_parameters(match, admittances, bias, peaks,
                                    model.tanh_compression_peak())

    # ngspice leaves a parameter that the card does not set at its default
    source = (root/"model"/"yerdar_lna.va").read_text()
    model.check_card(values, model.declared_parameters(source))
    model.write_card(run/CARD, values, os.environ.get("SIGNOFF_CORNER", "unknown"))
    compile_model(root, run)
    return values, bias, peaks


def compare(root, run, header, netlist):
    """S21 of the model and of the transistor LNA at 76.5 GHz."""
    params = root/"cells"/"yerdar_params.spice"
    lna = deck(root, run, "model_lna", [header, netlist, params, root/"cells"/"yerdar_lna.spice"])
    simulate(run, lna, ["lna_s21.txt"])
    fitted = deck(root, run, "model_sp", [header, params, run/CARD])
    simulate(run, fitted, ["model_s21.txt"])

    transistors = model.read_pairs(run/"lna_s21.txt", ("s21_db", "s11_db"))
    behavioural = model.read_pairs(run/"model_s21.txt", ("s21_db", "s11_db", "idd"))
    return transistors, behavioural


def main():
    root = Path.cwd()
    run = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    values, bias, peaks = build(root, run, header, netlist)
    transistors, behavioural = compare(root, run, header, netlist)

    # stage figures, for the record
    print(f"ic1_ma = {bias['ic1']*1e3:.6g}")
    print(f"ic2_ma = {bias['ic2']*1e3:.6g}")
    print(f"vsat1_v = {values['s1_vsat']:.6g}")
    print(f"vsat2_v = {values['s2_vsat']:.6g}")
    print(f"peak1_v = {peaks[1]:.6g}")
    print(f"peak2_v = {peaks[2]:.6g}")
    print(f"idd_model_ma = {behavioural['idd']*1e3:.6g}")
    print(f"s11_model_db = {behavioural['s11_db']:.6g}")
    print(f"s11_lna_db = {transistors['s11_db']:.6g}")

    # the comparison
    error = abs(behavioural["s21_db"] - transistors["s21_db"])
    print(f"s21_model_db = {behavioural['s21_db']:.6g}")
    print(f"s21_lna_db = {transistors['s21_db']:.6g}")
    print(f"s21_error_db = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
