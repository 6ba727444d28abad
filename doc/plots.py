#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from model_bench import HARMONICS, thd_dbc  # noqa: E402
from response_post import frequency_response  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "C1", "ss_cold": "C0", "ff_hot": "C3"}
PASSBAND_LIMIT_DB = 0.3
PASS_EDGE_HZ = 40e3
SINE_HZ = 5e3
DATASHEET_DPI = 85

USAGE = ("usage: plots.py RUN_FOLDER OUTPUT.png\n"
         "       plots.py layout GDS OUTPUT.png\n"
         "       plots.py datasheet RESPONSE_RUN MODEL_RUN LABEL OUTDIR")


LAYOUT_COLOURS = [  # drawn from the bottom up
    ((64, 20), "#b0d8b0"), ((65, 20), "#3c9a3c"), ((65, 44), "#2f6f2f"), ((66, 20), "#d03030"),
    ((67, 20), "#a070c0"), ((68, 20), "#3060d0"), ((69, 20), "#d0a020"), ((70, 20), "#30b0b0"),
    ((89, 44), "#e07020"), ((71, 20), "#8040a0"),
]


# INPUTS

def read_design():
    return json.loads((ROOT / "design" / "lecsa_design.json").read_text())


def read_column(path, min_rows=10):
    """One value a line; a missing, short or garbled file stops the script."""
    if not path.is_file():
        sys.exit(f"plots.py: missing {path}")
    try:
        values = np.loadtxt(path, ndmin=1)
    except ValueError:
        sys.exit(f"plots.py: unreadable {path}")
    if values.ndim != 1 or len(values) < min_rows or not np.all(np.isfinite(values)):
        sys.exit(f"plots.py: {path} is not one finite value a line with at least {min_rows} lines")
    return values


def read_sine(path, fs):
    """The model's sine record, which must hold whole periods because no window is applied."""
    sine = read_column(path)
    cycles = SINE_HZ * len(sine) / fs
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        sys.exit(f"plots.py: {path} holds {len(sine)} samples, not a whole number of 5 kHz periods")
    return sine


def fitted_response(design, freqs):
    x = np.exp(-2j * np.pi * np.asarray(freqs) / design["fs_hz"])
    poly = np.polynomial.polynomial
    return poly.polyval(x, design["numerator"]) / poly.polyval(x, design["denominator"])


def db(values):
    return 20 * np.log10(np.abs(values))


# LAYOUT

def layout_plot(gds, output):
    import gdstk
    from matplotlib.collections import PolyCollection

    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axis = plt.subplots(figsize=(6.4, 7.2))
    for (layer, datatype), colour in LAYOUT_COLOURS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0 - 2, x1 + 2)
    axis.set_ylim(y0 - 2, y1 + 2)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


# ONE CORNER

def response_plot(run_dir, output):
    design = read_design()
    impulse = run_dir / "impulse.txt"
    if not impulse.is_file():
        sys.exit(f"no impulse response in {run_dir}; run the response bench first")
    h = np.loadtxt(impulse)
    fs = design["fs_hz"]
    freqs = np.linspace(1.0, fs / 2, 2001)
    fitted = fitted_response(design, freqs)
    measured = frequency_response(h, freqs, fs)

    figure, (full, band) = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis in (full, band):
        axis.plot(freqs / 1e3, db(fitted), label="fitted H(z)")
        axis.plot(freqs / 1e3, db(measured), "--", label="transistors")
        axis.set_xlabel("frequency (kHz)")
        axis.grid(True, alpha=0.3)
    full.set_ylabel("gain (dB)")
    full.set_ylim(-80, 5)
    band.set_xlim(0, 60)
    band.set_ylim(-4, 1)
    full.legend()
    figure.suptitle(f"LECSA response, {run_dir.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# DATASHEET FIGURES

def finish(figure, axis, title, label, output):
    axis.set_title(f"{title}\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DATASHEET_DPI)
    plt.close(figure)


def response_corners_plot(design, impulses, label, output):
    fs = design["fs_hz"]
    freqs = np.linspace(0.0, fs / 2, 2001)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(freqs / 1e3, db(fitted_response(design, freqs)), "k", lw=2.5, alpha=0.35, label="fitted H(z)")
    for corner, h in impulses.items():
        axis.plot(freqs / 1e3, db(frequency_response(h, freqs, fs)), color=CORNER_COLOURS[corner], lw=0.9,
                  label=f"transistors, {corner}")
    axis.set_xlim(0, fs / 2e3)
    axis.set_ylim(-90, 5)
    axis.set_ylabel("gain (dB)")
    frequency_axis(axis)
    finish(figure, axis, "Magnitude response", label, output)


def frequency_axis(axis):
    axis.set_xlabel("frequency (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)


def passband_plot(design, impulses, label, output):
    fs = design["fs_hz"]
    freqs = np.linspace(0.0, 45e3, 451)
    fitted = fitted_response(design, freqs)
    errors = {corner: db(frequency_response(h, freqs, fs) / fitted) for corner, h in impulses.items()}
    largest = max(np.abs(error[freqs <= PASS_EDGE_HZ]).max() for error in errors.values())

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, error in errors.items():
        axis.plot(freqs / 1e3, error, color=CORNER_COLOURS[corner], label=corner)
    axis.axvline(PASS_EDGE_HZ / 1e3, color="0.5", lw=0.8, ls=":")

    # The limit is drawn only where it leaves the errors readable; at 0.015 dB against 0.3 dB
    # it would flatten them, so it is then named in the label instead.
    if largest >= PASSBAND_LIMIT_DB / 4:
        for sign in (1, -1):
            axis.axhline(sign * PASSBAND_LIMIT_DB, color="r", lw=0.8, ls="--")
        axis.set_ylabel("error against fitted H(z) (dB)")
    else:
        axis.set_ylabel(f"error against fitted H(z) (dB)\nlimit ±{PASSBAND_LIMIT_DB} dB, off scale", fontsize=9)
    axis.set_xlim(0, 45)
    frequency_axis(axis)
    finish(figure, axis, "Passband error, 0 to 45 kHz", label, output)


def model_spectrum_plot(design, sine, label, output):
    fs = design["fs_hz"]
    cycles = int(round(SINE_HZ * len(sine) / fs))
    spectrum = np.abs(np.fft.rfft(sine - sine.mean()))
    freqs = np.fft.rfftfreq(len(sine), 1.0 / fs)
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spectrum / spectrum[cycles])
    harmonic_bins = [k * cycles for k in HARMONICS if k * cycles < len(spectrum)]
    thd = thd_dbc(sine, fs, SINE_HZ)
    floor = max(-160.0, min(-100.0, np.floor(dbc[harmonic_bins].min() / 10) * 10 - 20))
    shown = freqs <= (max(HARMONICS) + 0.5) * SINE_HZ

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.vlines(freqs[shown] / 1e3, floor, np.maximum(dbc[shown], floor), color="0.6", lw=0.8)
    axis.plot(freqs[harmonic_bins] / 1e3, dbc[harmonic_bins], "o", color="C3", ms=4,
              label=f"harmonics 2 to 10, THD {thd:.1f} dBc")
    axis.plot(freqs[cycles] / 1e3, 0.0, "o", color="C0", ms=4, label="fundamental, 5 kHz")
    axis.set_xlim(0, freqs[shown][-1] / 1e3)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, axis, "Model output spectrum, 0.5 Vpp at 5 kHz, tt", label, output)


def impulse_plot(records, label, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, height_ratios=[2, 1])
    styles = {"model": ("C0", "-"), "transistors, model run": ("C3", "--"), "transistors, response run": ("C2", ":")}
    for name, h in records.items():
        colour, line = styles[name]
        top.plot(np.arange(len(h)), h, color=colour, ls=line, lw=1.1, label=name)
    reference = records["transistors, model run"]
    for name in ("model", "transistors, response run"):
        common = min(len(records[name]), len(reference))
        colour, line = styles[name]
        bottom.plot(np.arange(common), 1e3 * (records[name][:common] - reference[:common]), color=colour,
                    ls=line, lw=1.1, label=f"{name} less transistors, model run")
    top.set_xlim(0, max(len(h) for h in records.values()))
    top.set_ylabel("h (V/V)")
    bottom.set_ylabel("difference (mV/V)")
    bottom.set_xlabel("clock period after the impulse")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    finish(figure, top, "Impulse response at tt, sampled at the end of phase 2", label, output)


def datasheet_plots(response_run, model_run, label, outdir):
    design = read_design()

    # read every input before drawing, so that a missing one leaves no partial set
    impulses = {corner: read_column(response_run / "spec" / "response" / corner / "impulse.txt")
                for corner in CORNERS}
    model_folder = model_run / "spec" / "model" / "tt"
    sine = read_sine(model_folder / "model_sine.txt", design["fs_hz"])
    records = {
        "model": read_column(model_folder / "model_impulse.txt"),
        "transistors, model run": read_column(model_folder / "transistor_impulse.txt"),
        "transistors, response run": impulses["tt"],
    }

    outdir.mkdir(parents=True, exist_ok=True)
    response_corners_plot(design, impulses, label, outdir / "response_corners.png")
    passband_plot(design, impulses, label, outdir / "passband.png")
    model_spectrum_plot(design, sine, label, outdir / "model_spectrum.png")
    impulse_plot(records, label, outdir / "impulse.png")


def main():
    args = sys.argv[1:]
    if len(args) == 3 and args[0] == "layout":
        layout_plot(Path(args[1]), Path(args[2]))
    elif len(args) == 5 and args[0] == "datasheet":
        datasheet_plots(Path(args[1]), Path(args[2]), args[3], Path(args[4]))
    elif len(args) == 2:
        response_plot(Path(args[0]), Path(args[1]))
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    main()
