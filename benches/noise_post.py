#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, load_table, read_log, read_log_figures, report, run_dir  # noqa: E402
from stability_post import check_frozen_phases  # noqa: E402

WHITE_BAND = (20e3, 1e6)       # above the flicker corner, below the closed-loop edge
FLICKER_FROM = 1.0             # Hz, lower end of the in-band integral
DESIGN_TEMP_K = 398.15         # the kT/C figures of the design file are at 125 C


def read_spectrum(path):
    data = load_table(path, 4, min_rows=20, positive=[1, 3])
    return data[:, 0], data[:, 1], data[:, 3]


def ota_contribution(freq, onoise, inoise, transfer_grid, transfer, fs):
    """In-band output noise power of one OTA, white part folded, flicker part direct."""
    band = (freq >= WHITE_BAND[0]) & (freq <= WHITE_BAND[1])
    if band.sum() < 3:
        raise Refused("noise sweep misses the white band")
    # noise gain 1/beta of the charging phase; below a few hundred hertz the bench's
    # 100 Mohm holding resistors take the gain down to one
    gain = float(np.median(onoise[band] / inoise[band]))
    sampled = np.trapezoid(onoise**2, freq) / gain**2
    white = float(np.median(inoise[band] ** 2))
    low = (freq >= FLICKER_FROM) & (freq <= transfer_grid[-1])
    flicker = np.clip(inoise[low] ** 2 - white, 0.0, None)
    gain_low = np.interp(freq[low], transfer_grid, transfer)
    flicker_out = np.trapezoid(flicker * gain_low**2, freq[low])
    white_out = np.trapezoid(2.0 * sampled / fs * transfer**2, transfer_grid)
    return white_out, flicker_out


def analyse(run_dir, log_text, design, temp_c):
    check_frozen_phases(read_log_figures(log_text))
    grid = np.asarray(design["noise_grid_hz"])
    fs = design["fs_hz"]
    figures = {}
    total = 0.0
    for ota in (1, 2, 3):
        freq, onoise, inoise = read_spectrum(Path(run_dir) / f"noise_ota{ota}.dat")
        transfer = np.asarray(design["ota_to_vout"][f"ota{ota}"]["magnitude"])
        white, flicker = ota_contribution(freq, onoise, inoise, grid, transfer, fs)
        figures[f"ota{ota}_white_uvrms"] = np.sqrt(white) * 1e6
        figures[f"ota{ota}_flicker_uvrms"] = np.sqrt(flicker) * 1e6
        total += white + flicker
    ktc = sum(v["inband_uv2_at_125c"] for v in design["ktc_noise"].values()) * 1e-12
    ktc *= (temp_c + 273.15) / DESIGN_TEMP_K
    figures["ktc_uvrms"] = np.sqrt(ktc) * 1e6
    figures["output_uvrms"] = np.sqrt(total + ktc) * 1e6
    return figures


def main():
    folder = run_dir()

    def compute():
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise Refused("SIGNOFF_TEMP is not set")
        return analyse(folder, read_log(folder), json.loads(DESIGN_FILE.read_text()), float(temp))

    header = "noise estimate: OTA .noise in each integrator, white part folded, flicker in band, plus kT/C"
    return report("noise", compute, header)


if __name__ == "__main__":
    sys.exit(main())
