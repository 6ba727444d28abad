#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from response_post import DESIGN_FILE, PASS_EDGE, Refused, analyse, frequency_response, read_params, read_wrdata  # noqa: E402


def passband_shift(h_low, h_high, fs):
    """Largest gain change over the passband between two impulse responses, in dB."""
    band = np.linspace(0.0, PASS_EDGE, 81)
    low = np.abs(frequency_response(h_low, band, fs))
    high = np.abs(frequency_response(h_high, band, fs))
    return float(np.max(np.abs(20 * np.log10(high / low))))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = run_dir / "run.sp"
        params = read_params(deck.read_text() if deck.is_file() else "")
        design = json.loads(DESIGN_FILE.read_text())
        results = []
        for name in ("response.dat", "strays.dat"):
            time, (vout, vcm, isup) = read_wrdata(run_dir / name, 3)
            results.append(analyse(time, vout, vcm, isup, params, design))
    except Refused as error:
        print(f"strays refused: {error}")
        return 2
    (low, h_low), (high, h_high) = results
    print(f"passband_error_5pct_db = {low['passband_error_db']:.5g}")
    print(f"passband_error_20pct_db = {high['passband_error_db']:.5g}")
    print(f"passband_shift_db = {passband_shift(h_low, h_high, 1.0 / params['lecsa_period']):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
