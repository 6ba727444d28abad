#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from lecsa_post import report, run_dir  # noqa: E402
from model_bench import thd_dbc  # noqa: E402
from response_post import read_wrdata, sample_output  # noqa: E402

SETTLE = 150
RECORD = 400
PERIOD = 1e-6
FREQUENCY = 5e3


def measure(folder):
    time, (vout, vcm) = read_wrdata(folder / "thd.dat", 2)
    samples = sample_output(time, vout, vcm, PERIOD, SETTLE + RECORD)[SETTLE:]
    np.savetxt(folder / "thd_samples.txt", samples)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    cycles = int(round(FREQUENCY * RECORD * PERIOD))
    figures = {"thd_dbc": thd_dbc(samples, 1.0 / PERIOD, FREQUENCY), "amplitude_v": 2 * spectrum[cycles] / RECORD}
    for h in range(2, 6):
        figures[f"h{h}_dbc"] = float(20 * np.log10(spectrum[h * cycles] / spectrum[cycles]))
    return figures


def main():
    return report("thd_transistors", lambda: measure(run_dir()))


if __name__ == "__main__":
    sys.exit(main())
