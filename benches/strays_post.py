#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, report, run_dir  # noqa: E402
from response_post import PASS_EDGE, analyse, deck_params, frequency_response, read_wrdata  # noqa: E402


def passband_shift(h_low, h_high, fs):
    """Largest gain change over the passband between two impulse responses, in dB."""
    band = np.linspace(0.0, PASS_EDGE, 81)
    low = np.abs(frequency_response(h_low, band, fs))
    high = np.abs(frequency_response(h_high, band, fs))
    return float(np.max(np.abs(20 * np.log10(high / low))))


def measure(folder):
    params = deck_params(folder)
    design = json.loads(DESIGN_FILE.read_text())
    results = []
    for name in ("response.dat", "strays.dat"):
        time, (vout, vcm, isup) = read_wrdata(folder / name, 3)
        results.append(analyse(time, vout, vcm, isup, params, design))
    (low, h_low), (high, h_high) = results
    return {
        "passband_error_5pct_db": low["passband_error_db"],
        "passband_error_20pct_db": high["passband_error_db"],
        "passband_shift_db": passband_shift(h_low, h_high, 1.0 / params["lecsa_period"]),
    }


def main():
    folder = run_dir()
    return report("strays", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
