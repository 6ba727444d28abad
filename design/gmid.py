#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

import numpy as np

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
ROOT = pathlib.Path(__file__).resolve().parent
SCRATCH = pathlib.Path("/tmp/ota/gmid")

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 125, "low"),
}
LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 10.0   # um, wide enough that narrow-width effects stay out of the table
VDS = 0.4      # V, a cascoded device's drain-source voltage at 1.62 V


def header(process, temp, passives):
    level = "nom" if passives == "typical" else passives
    rescap = f"res_{passives}__cap_{passives}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def sweep(corner, device, length):
    process, vdd, temp, passives = CORNERS[corner]
    sign = 1 if device == "nfet" else -1
    model = f"sky130_fd_pr__{device}_01v8"
    probe = f"@m.xm1.m{model}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    out = SCRATCH / f"{corner}_{device}_{length}.txt"
    deck = f"""* gm/ID sweep
{header(process, temp, passives)}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {probe}[id] {probe}[gm] {probe}[gds]
dc vg 0 {sign * vdd} {sign * 0.005}
wrdata {out} abs({probe}[id]) {probe}[gm] {probe}[gds]
.endc
.end
"""
    path = SCRATCH / f"{corner}_{device}_{length}.sp"
    out.unlink(missing_ok=True)
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=SCRATCH)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed on {path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    return np.abs(data[:, 0]), data[:, 1], np.abs(data[:, 2]), np.abs(data[:, 3])


def table(corner):
    rows = []
    for device in ("nfet", "pfet"):
        for length in LENGTHS:
            vgs, current, gm, gds = sweep(corner, device, length)
            keep = (current > 1e-12 * WIDTH) & (np.round(vgs / 0.005) % 5 == 0)
            for v, i, g, o in zip(vgs[keep], current[keep], gm[keep], gds[keep]):
                rows.append(f"{device},{length},{v:.3f},{i / WIDTH:.4e},{g / i:.3f},{o / i:.4f},{g / o:.1f}")
    path = ROOT / f"gmid_{corner}.csv"
    path.write_text(
        f"# written by design/gmid.py, {corner}, W = {WIDTH:g} um, |VDS| = {VDS} V, source and bulk tied\n"
        "device,l_um,vgs,id_per_w_a_um,gm_id,gds_id,gm_gds\n" + "\n".join(rows) + "\n")
    return path


def main():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        print(table(corner))


if __name__ == "__main__":
    main()
