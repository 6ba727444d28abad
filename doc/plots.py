#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUTPUT.png")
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
