# =============================================================================
# model_bench.py  Block runs, model card and model against transistors
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from yerdar import model, twopass
from yerdar.compression import p1db
from yerdar.model import ModelError

CARD  = "yerdar_lna_fit.model"
OSDI  = "yerdar_lna.osdi"
TITLE = {"model_blocks": "Yerdar model block runs",
         "model_compression": "Yerdar model stage compression",
         "model_lna": "Yerdar model comparison, transistor LNA",
         "model_sp": "Yerdar model comparison, Verilog-A model",
         "model_check": "Yerdar model check, transistor LNA at the model's P1dB",
         "model_tone": "Yerdar model long compression sweep",
         "model_twotone": "Yerdar model two-tone sweep"}

# Small-signal power of the check, the compression bench's first step
PIN_SMALL = -35.0

# Stage compression steps run at once; the rest one at a time while needed
FIRST_BATCH = 6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff")
    return value


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def deck(root, run, bench, includes, lines=(), name=None):
    """The bench's deck behind its includes, written into the run folder."""
    source = (root/"benches"/f"{bench}.sp").read_text().splitlines()
    if not source or source[0].strip() != TITLE[bench]:
        raise ModelError(f"benches/{bench}.sp must open with its title '{TITLE[bench]}'")
    text = [TITLE[bench]]
    text += [f".include {path}" for path in includes]
    text += list(lines)
    text += source[1:]
    path = run/f"{name or bench}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(run, path, outputs):
    """ngspice on one deck; every output file must then exist."""
    for name in outputs:
        (run/name).unlink(missing_ok=True)
    try:
        code, text, _ = twopass.solve(run, path)
    except twopass.TwoPassError as failure:
        raise ModelError(str(failure)) from None
    log = path.with_suffix(".log")
    if code != 0:
        raise ModelError(f"ngspice stopped with {code} on {path.name}, see {log}")
    # gmin stepping clears the singular matrix that the compression runs warn
    # of, so only errors count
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

def step_count(path):
    """Number of power steps that a deck's 'compose powers values' line holds."""
    found = re.search(r"^compose\s+powers\s+values\s+(.+)$", path.read_text(), re.MULTILINE)
    if not found:
        raise ModelError(f"{path} holds no 'compose powers values' line")
    return len(found.group(1).split())


def build(root, run, header, netlist):
    """Block runs, then the model card; returns the parameters."""
    match = model.read_match(Path(netlist).read_text())
    params = root/"cells"/"yerdar_params.spice"
    lna = root/"cells"/"yerdar_lna.spice"
    feeds = [f".param r_choke1   = {model.loss_resistance(match['l_choke1']):.9g}",
             f".param r_choke2   = {model.loss_resistance(match['l_choke2']):.9g}",
             f".param r_emitter  = {model.loss_resistance(match['l_emitter']):.9g}",
             f".param r_emitter2 = {model.loss_resistance(match['l_emitter2']):.9g}"]

    blocks = deck(root, run, "model_blocks", [header, netlist, params], feeds)
    simulate(run, blocks, ["blocks_bias.txt", "blocks_y.txt"])
    bias = model.read_pairs(run/"blocks_bias.txt", model.BIAS_NAMES + ("i_ib1", "i_ib2"))
    frequencies, admittances = model.read_admittances(run/"blocks_y.txt")

    # each stage's compression inside the LNA, stopping once both are 1 dB down
    includes = [header, netlist, params, lna, root/"benches"/"bias_source.spice"]
    count = step_count(root/"benches"/"model_compression.sp")
    first, last = 0, min(FIRST_BATCH, count) - 1
    steps = []
    while True:
        name = "model_compression" if first == 0 else f"model_compression_{first}"
        compression = deck(root, run, "model_compression", includes,
                           [f".csparam first = {first}", f".csparam last = {last}"], name)
        outputs = [f"stage_{index}.dat" for index in range(first, last + 1)]
        simulate(run, compression, outputs)
        steps += [model.read_step(run/output) for output in outputs]
        curves = {stage: model.stage_curve(steps, stage) for stage in (1, 2)}
        if all(model.compressed(gains) for _, gains in curves.values()) or last == count - 1:
            break
        first = last = last + 1
    peaks = {stage: model.compression_peak(*curves[stage]) for stage in (1, 2)}

    values = model.model_parameters(match, frequencies, admittances, bias, peaks,
                                    model.tanh_compression_peak())

    # ngspice leaves a parameter that the card does not set at its default
    source = (root/"model"/"yerdar_lna.va").read_text()
    model.check_card(values, model.declared_parameters(source))
    model.write_card(run/CARD, values, os.environ.get("SIGNOFF_CORNER", "unknown"))
    compile_model(root, run)
    return values, bias, peaks


def compare(root, run, header, netlist):
    """S21 of the model and of the transistor LNA from 71 to 82 GHz."""
    params = root/"cells"/"yerdar_params.spice"
    lna = deck(root, run, "model_lna", [header, netlist, params, root/"cells"/"yerdar_lna.spice"])
    simulate(run, lna, ["lna_band.txt"])
    fitted = deck(root, run, "model_sp", [header, params, run/CARD])
    simulate(run, fitted, ["model_idd.txt", "model_band.txt"])

    transistors = model.read_band(run/"lna_band.txt")
    behavioural = model.read_band(run/"model_band.txt")
    idd = model.read_pairs(run/"model_idd.txt", ("idd",))["idd"]
    return transistors, behavioural, idd


def check(root, run, header, netlist):
    """The model's input P1dB, and the transistors' compression at it."""
    params = root/"cells"/"yerdar_params.spice"
    tone = [f".param ftone = {model.F0:.6e}", f".csparam ftone = {model.F0:.6e}"]
    sweep = deck(root, run, "model_tone", [header, params, run/CARD], tone)
    simulate(run, sweep, [f"tone_{index:02d}.dat" for index in range(len(model.TONE_POWERS))])
    pin, pout = model.tone_sweep(run, model.F0)
    ip1db = p1db(pin, pout).ip1db_dbm

    powers = [f".csparam pin_small = {PIN_SMALL:.6f}", f".csparam pin_model = {ip1db:.6f}"]
    lna = deck(root, run, "model_check", [header, netlist, params, root/"cells"/"yerdar_lna.spice",
                                          root/"benches"/"bias_source.spice"],
               powers)
    simulate(run, lna, ["check_0.dat", "check_1.dat"])
    return ip1db, model.compression_at(run/"check_0.dat", run/"check_1.dat")


def main():
    root = Path.cwd()
    run = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    values, bias, peaks = build(root, run, header, netlist)
    transistors, behavioural, idd = compare(root, run, header, netlist)
    ip1db, compression = check(root, run, header, netlist)

    # stage figures, for the record
    print(f"ic1_ma = {bias['ic1']*1e3:.6g}")
    print(f"ic2_ma = {bias['ic2']*1e3:.6g}")
    print(f"vsat1_v = {values['s1_vsat']:.6g}")
    print(f"vsat2_v = {values['s2_vsat']:.6g}")
    print(f"peak1_v = {peaks[1]:.6g}")
    print(f"peak2_v = {peaks[2]:.6g}")
    print(f"idd_model_ma = {idd*1e3:.6g}")
    print(f"s11_model_db = {model.at_point(behavioural[0], behavioural[2]):.6g}")
    print(f"s11_lna_db = {model.at_point(transistors[0], transistors[2]):.6g}")

    # the comparison
    s21_model = model.at_point(behavioural[0], behavioural[1])
    s21_lna = model.at_point(transistors[0], transistors[1])
    print(f"s21_model_db = {s21_model:.6g}")
    print(f"s21_lna_db = {s21_lna:.6g}")
    print(f"s21_error_db = {abs(s21_model - s21_lna):.6g}")
    print(f"s21_band_error_db = {model.band_error(transistors[:2], behavioural[:2]):.6g}")
    print(f"ip1db_model_dbm = {ip1db:.6g}")
    print(f"compression_at_model_p1db_db = {compression:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
