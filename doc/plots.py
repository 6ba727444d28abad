#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


LAYOUT_COLOURS = [  # drawn from the bottom up
    ((64, 20), "#b0d8b0"), ((65, 20), "#3c9a3c"), ((65, 44), "#2f6f2f"), ((66, 20), "#d03030"),
    ((67, 20), "#a070c0"), ((68, 20), "#3060d0"), ((69, 20), "#d0a020"), ((70, 20), "#30b0b0"),
    ((89, 44), "#e07020"), ((71, 20), "#8040a0"),
]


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


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "layout":
        layout_plot(Path(sys.argv[2]), Path(sys.argv[3]))
        return
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUTPUT.png, or plots.py layout GDS OUTPUT.png")
    run_dir, output = Path(sys.argv[1]), Path(sys.argv[2])
    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    impulse = run_dir / "impulse.txt"
    if not impulse.is_file():
        sys.exit(f"no impulse response in {run_dir}; run the response bench first")
    h = np.loadtxt(impulse)
    fs = design["fs_hz"]
    freqs = np.linspace(1.0, fs / 2, 2001)
    x = np.exp(-2j * np.pi * freqs / fs)
    fitted = np.polynomial.polynomial.polyval(x, design["numerator"]) / np.polynomial.polynomial.polyval(x, design["denominator"])
    measured = np.exp(-2j * np.pi * np.outer(freqs, np.arange(len(h))) / fs) @ h

    figure, (full, band) = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis in (full, band):
        axis.plot(freqs / 1e3, 20 * np.log10(np.abs(fitted)), label="fitted H(z)")
        axis.plot(freqs / 1e3, 20 * np.log10(np.abs(measured)), "--", label="transistors")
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


if __name__ == "__main__":
    main()
