# =============================================================================
# sweeps.py  Long compression and two-tone sweeps on the model
# =============================================================================

import argparse
import datetime
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from yerdar.compression import dbm_delivered, p1db
from yerdar.model import TONE_POWERS, ModelError, read_waveform, tone_sweep
from yerdar.model_bench import deck, simulate

FREQUENCIES = (71e9, 76.5e9, 82e9)
PAIR_POWERS = np.arange(-40, -19, 5.0)
TONE1, TONE2 = 76.495e9, 76.505e9
WINDOW      = 100e-9
HEADER      = "corner,sweep,frequency_ghz,figure,value,unit"


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def corner_settings(root, name):
    limits = tomllib.loads((root/"signoff"/"yerdar.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise ModelError(f"no corner {name} in signoff/yerdar.limits.toml")


def prepare(root, models, corner, folder, fq):
    """Run folder with the corner's card at loss frequency fq and its model."""
    card = models/corner/"yerdar_lna_fit.model"
    osdi = models/corner/"yerdar_lna.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise ModelError(f"{path} is missing; run make model CORNER={corner}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, folder/"yerdar_lna.osdi")
    (folder/"card.model").write_text(card.read_text().rstrip("\n") + f"\n+ fq = {fq:.6e}\n")

    settings = corner_settings(root, corner)
    lines = [f".include {root/'cells'/'yerdar_params.spice'}",
             f".include {folder/'card.model'}",
             f".temp {settings['temp']}",
             f".param vdd = {settings['vdd']}",
             f".param ptat = {settings.get('params', {}).get('ptat', 1.0)}"]
    return lines


def run_deck(root, folder, bench, lines, outputs):
    simulate(folder, deck(root, folder, bench, [], lines), outputs)


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def compression_figures(folder, frequency):
    """Input and output P1dB and the largest output power of one tone sweep."""
    pin, pout = tone_sweep(folder, frequency)
    point = p1db(pin, pout)
    return {"ip1db_dbm": point.ip1db_dbm, "op1db_dbm": point.op1db_dbm,
            "psat_dbm": float(max(pout)), "gain_db": point.gain_db}, pin, pout


def tone_amplitudes(time, voltage, frequencies):
    """Peaks at each frequency by a least-squares fit over the window."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2*np.pi*frequency*(time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    coefficients, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), voltage, rcond=None)
    if rank < len(columns):
        raise ModelError("too few samples to separate the tones")
    return [float(np.hypot(coefficients[1 + 2*k], coefficients[2 + 2*k]))
            for k in range(len(frequencies))]


def intercept_figures(folder):
    """Input and output IP3 from the lowest powers of the two-tone sweep."""
    products = (TONE1, TONE2, 2*TONE1 - TONE2, 2*TONE2 - TONE1)
    points = []
    for index, power in enumerate(PAIR_POWERS):
        data = read_waveform(folder/f"twotone_{index:02d}.dat", 2)
        window = data[:, 0] >= data[-1, 0] - WINDOW
        peaks = tone_amplitudes(data[window, 0], data[window, 1], products)
        fundamental_dbm = dbm_delivered(0.5*(peaks[0] + peaks[1]))
        product_dbm = dbm_delivered(0.5*(peaks[2] + peaks[3]))
        points.append((power, fundamental_dbm, product_dbm))

    # IIP3 from each point; the two lowest powers must agree within 1 dB
    iip3 = [power + (fund - product)/2 for power, fund, product in points]
    if abs(iip3[0] - iip3[1]) > 1:
        raise ModelError(f"IIP3 moves from {iip3[0]:.2f} to {iip3[1]:.2f} dBm between "
                         "the two lowest powers, so they are not small-signal")
    gain = points[0][1] - points[0][0]
    value = 0.5*(iip3[0] + iip3[1])
    return {"iip3_dbm": value, "oip3_dbm": value + gain}, points


#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

def sweep_corner(root, models, work, corner):
    rows, curves, notes = [], {}, []
    for frequency in FREQUENCIES:
        ghz = frequency/1e9
        folder = work/corner/f"tone_{ghz:g}"
        try:
            lines = prepare(root, models, corner, folder, frequency)
            lines += [f".param ftone = {frequency:.6e}", f".csparam ftone = {frequency:.6e}"]
            run_deck(root, folder, "model_tone", lines,
                     [f"tone_{index:02d}.dat" for index in range(len(TONE_POWERS))])
            figures, pin, pout = compression_figures(folder, frequency)
            curves[ghz] = (pin, pout)
            rows += [(corner, "compression", ghz, name, f"{value:.3f}", "dB" if name == "gain_db" else "dBm")
                     for name, value in figures.items()]
        except (ModelError, ValueError, OSError) as failure:
            notes.append(f"{corner} compression at {ghz:g} GHz: {failure}")
            rows += [(corner, "compression", ghz, name, "failed", "")
                     for name in ("ip1db_dbm", "op1db_dbm", "psat_dbm", "gain_db")]

    folder = work/corner/"twotone"
    try:
        lines = prepare(root, models, corner, folder, 76.5e9)
        run_deck(root, folder, "model_twotone", lines,
                 [f"twotone_{index:02d}.dat" for index in range(len(PAIR_POWERS))])
        figures, _ = intercept_figures(folder)
        rows += [(corner, "twotone", 76.5, name, f"{value:.3f}", "dBm")
                 for name, value in figures.items()]
    except (ModelError, ValueError, OSError) as failure:
        notes.append(f"{corner} two-tone: {failure}")
        rows += [(corner, "twotone", 76.5, name, "failed", "") for name in ("iip3_dbm", "oip3_dbm")]
    return rows, curves, notes


def write_record(out, rows, curves, notes, command):
    out.mkdir(parents=True, exist_ok=True)
    generator = "# Generated by python3 -m yerdar.sweeps (make sweeps); do not edit."
    lines = [generator, HEADER] + [",".join(str(item) for item in row) for row in rows]
    (out/"model_sweeps.csv").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (corner, ghz), (pin, pout) in sorted(curves.items()):
        if ghz == 76.5:
            axes.plot(pin, pout, label=corner)
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("output power at 76.5 GHz (dBm)")
    axes.set_title("Model, one tone at 76.5 GHz")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out/"model_compression.png", metadata={"Software": None})
    plt.close(figure)

    table = ["| corner | sweep | frequency (GHz) | figure | value | unit |",
             "|---|---|---|---|---|---|"]
    table += [f"| {' | '.join(str(item) for item in row)} |" for row in rows]
    text = ["# Model sweeps", "",
            "<!-- Generated by python3 -m yerdar.sweeps (make sweeps); do not edit. -->", "",
            f"The long sweeps run on the Verilog-A model, whose card at each corner comes "
            f"from that corner's block runs (`make model CORNER=...`). They were made by "
            f"`{command}` on {datetime.date.today().isoformat()}, the last step of "
            f"`make sweeps`. One tone is swept from -40 to "
            f"+5 dBm of available power at 71, 76.5 and 82 GHz, and two tones 10 MHz apart "
            f"around 76.5 GHz from -40 to -20 dBm each. The figures are listed in the "
            f"following table, and a point that failed is listed as failed.", "",
            *table, ""]
    if notes:
        text += ["The following sweeps failed:", ""] + [f"- {note}" for note in notes] + [""]
    else:
        text += ["No sweep failed.", ""]
    text += ["The output power against input power at 76.5 GHz is plotted below.", "",
             "![Model compression](model_compression.png)", ""]
    (out/"model_sweeps.md").write_text("\n".join(text))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m yerdar.sweeps")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--models", type=Path, default=Path("build/model"))
    parser.add_argument("--work", type=Path, default=Path("build/sweeps"))
    parser.add_argument("--out", type=Path, default=Path("doc/sweeps"))
    options = parser.parse_args(arguments)

    root = Path.cwd()
    rows, curves, notes = [], {}, []
    for corner in options.corners:
        corner_rows, corner_curves, corner_notes = sweep_corner(root, options.models.resolve(),
                                                                options.work.resolve(), corner)
        rows += corner_rows
        curves.update({(corner, ghz): curve for ghz, curve in corner_curves.items()})
        notes += corner_notes

    given = arguments if arguments is not None else sys.argv[1:]
    command = " ".join(["python3 -m yerdar.sweeps", *given])
    write_record(options.out, rows, curves, notes, command)
    for note in notes:
        print(f"sweeps: {note}", file=sys.stderr)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
