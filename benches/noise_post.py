#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stability_post import OP_LIMIT_MV, RON_LIMIT_KOHM, Refused, read_log_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "lecsa_design.json"
WHITE_BAND = (20e3, 1e6)       # above the flicker corner, below the closed-loop edge
FLICKER_FROM = 1.0             # Hz, lower end of the in-band integral
DESIGN_TEMP_K = 398.15         # the kT/C figures of the design file are at 125 C


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise Refused(f"missing {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise Refused(f"unreadable {path.name}") from None
    if data.shape[1] != 4 or data.shape[0] < 20 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise Refused(f"{path.name} is not an output and input noise spectrum")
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
    log = read_log_figures(log_text)
    for phase in (1, 2):
        for node in ("v1", "v2", "v3"):
            name = f"op{phase}_{node}_mv"
            if name not in log or abs(log[name]) > OP_LIMIT_MV:
                raise Refused(f"operating point {name} missing or off vcm")
        ron = log.get(f"ron{phase}_max_kohm")
        if ron is None or not ron < RON_LIMIT_KOHM:
            raise Refused(f"switches of phase {phase} do not conduct")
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
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise Refused("SIGNOFF_TEMP is not set")
        log_path = run_dir / "run.log"
        if not log_path.is_file():
            raise Refused("no run.log")
        design = json.loads(DESIGN_FILE.read_text())
        figures = analyse(run_dir, log_path.read_text(errors="replace"), design, float(temp))
    except Refused as error:
        print(f"noise refused: {error}")
        return 2
    print("noise estimate: OTA .noise in each integrator, white part folded, flicker in band, plus kT/C")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
