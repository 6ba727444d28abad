#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

import fit
import sdg2

HERE = Path(__file__).resolve().parent
DESIGN_FILE = HERE / "lecsa_design.json"

# MISMATCH OF cap_mim_m3_1
# The kit draws one gaussian per instance, 2.8% of its capacitance over the square root of its
# area in um2, where each side is the drawn one plus the met3 edge bias (-0.025 um at tt).
MISMATCH_PCT_UM = 2.8
M3_DW = -0.025
DRAWS = 2000
SEED = 1


def unit_sigma(side_um):
    """Relative one-sigma mismatch of one square unit."""
    return 0.01 * MISMATCH_PCT_UM / (side_um + M3_DW)


def draw_arrays(counts, sigmas, rng, draws):
    """Relative value of each array in every draw, each of its units drawn on its own."""
    values = {}
    for name, count in counts.items():
        if count < 1:
            raise ValueError(f"array {name} has no unit")
        units = 1.0 + sigmas[name] * rng.standard_normal((draws, count))
        values[name] = units.mean(axis=1)
    return values


def read_design(design):
    try:
        counts = {name: int(design["counts"][name]) for name in sdg2.BRANCHES}
        sides = {g: float(design["unit_side_um"][f"int{g}"]) for g in (1, 2, 3)}
        signs = {name: float(value) for name, value in design["signs"].items()}
        num = np.asarray(design["numerator"], float)
        den = np.asarray(design["denominator"], float)
        f3db = float(design["f3db_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"design file lacks or garbles {error}") from None
    if set(signs) != {"C12", "C21", "C23", "C32"} or len(num) != 4 or len(den) != 4:
        raise ValueError("design file holds no third-order SDG2 network")
    ground = {name: g for g, names in sdg2.VIRTUAL_GROUND.items() for name in names}
    sigmas = {name: unit_sigma(sides[ground[name]]) for name in counts}
    return counts, sigmas, signs, num, den, f3db


def spread(design, draws=DRAWS, seed=SEED):
    """-3 dB frequency error (%) and passband error against the fitted H(z) (dB) of every draw."""
    counts, sigmas, signs, fit_num, fit_den, design_f3 = read_design(design)
    rng = np.random.default_rng(seed)
    values = draw_arrays(counts, sigmas, rng, draws)
    fitted = np.abs(sdg2.freq_response(fit_num, fit_den, fit.PASS_GRID, fit.FS))
    f3_error = np.empty(draws)
    passband = np.empty(draws)
    for k in range(draws):
        caps = {name: counts[name] * values[name][k] for name in counts}
        num, den = sdg2.transfer(caps, signs)
        num, den = num / den[0], den / den[0]
        response = np.abs(sdg2.freq_response(num, den, fit.PASS_GRID, fit.FS))
        passband[k] = np.max(np.abs(20 * np.log10(response / fitted)))
        f3_error[k] = 100.0 * (fit.f3db(num, den) - design_f3) / design_f3
    return f3_error, passband, sigmas


def main():
    design = json.loads(DESIGN_FILE.read_text())
    f3_error, passband, sigmas = spread(design)
    print(f"{DRAWS} draws, seed {SEED}, charge model of the whole-unit network")
    for g in (1, 2, 3):
        print(f"unit{g}_sigma_pct = {100 * sigmas[sdg2.VIRTUAL_GROUND[g][0]]:.4f}")
    print(f"f3db_mean_pct = {f3_error.mean():.4f}")
    print(f"f3db_sigma_pct = {f3_error.std():.4f}")
    print(f"f3db_3sigma_pct = {3 * f3_error.std():.4f}")
    print(f"f3db_worst_pct = {f3_error[np.argmax(np.abs(f3_error))]:.4f}")
    print(f"passband_mean_db = {passband.mean():.4f}")
    print(f"passband_3sigma_db = {passband.mean() + 3 * passband.std():.4f}")
    print(f"passband_p99_87_db = {np.percentile(passband, 99.865):.4f}")
    print(f"passband_worst_db = {passband.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
