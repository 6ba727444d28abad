#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

OP_LIMIT_MV = 50.0        # every OTA output must sit this close to vcm
RON_LIMIT_KOHM = 8.0      # a tied switch above twice the switch budget is not conducting


class Refused(Exception):
    pass


def read_complex(path):
    """frequency and two complex vectors from an ngspice wrdata file of two AC vectors."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"missing {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise Refused(f"unreadable {path.name}") from None
    if data.shape[1] != 6 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise Refused(f"{path.name} is not two complex AC vectors")
    freq = data[:, 0]
    return freq, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def tian_loop_gain(a, b, c, d):
    """Return ratio from double injection.

    a, b: current through the break source and voltage on the OTA side, voltage injection;
    c, d: the same with current injection into the OTA side.
    """
    return -1.0 / (1.0 - 1.0 / (2.0 * (a * d - b * c) + b + c))


def phase_margin(freq, loop):
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise Refused("loop gain below one at the lowest frequency")
    crossing = np.nonzero(magnitude < 1.0)[0]
    if len(crossing) == 0:
        raise Refused("no unity-gain crossing")
    k = crossing[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    lm0, lm1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = lm0 / (lm0 - lm1)
    crossover_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossover = np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1])))
    return 180.0 + crossover_phase, crossover


def worst(values):
    """Worse (smaller) of the phase margins of both phases."""
    if not values:
        raise Refused("no phase margin")
    return min(values)


def read_log_figures(text):
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def analyse(run_dir, log_text):
    log = read_log_figures(log_text)
    for phase in (1, 2):
        for node in ("v1", "v2", "v3"):
            name = f"op{phase}_{node}_mv"
            if name not in log:
                raise Refused(f"no operating point {name}")
            if abs(log[name]) > OP_LIMIT_MV:
                raise Refused(f"{name} = {log[name]:.1f} is off vcm")
        ron = log.get(f"ron{phase}_max_kohm")
        if ron is None or not ron < RON_LIMIT_KOHM:
            raise Refused(f"switches of phase {phase} do not conduct ({ron} kohm)")

    figures = {}
    for ota in (1, 2, 3):
        margins = []
        for phase in (1, 2):
            freq, a, b = read_complex(Path(run_dir) / f"stb_p{phase}_ota{ota}_v.dat")
            freq_i, c, d = read_complex(Path(run_dir) / f"stb_p{phase}_ota{ota}_i.dat")
            if len(freq) != len(freq_i) or np.any(freq != freq_i):
                raise Refused("injection runs differ in frequency")
            margin, crossover = phase_margin(freq, tian_loop_gain(a, b, c, d))
            figures[f"pm{ota}_phase{phase}_deg"] = margin
            figures[f"ugf{ota}_phase{phase}_mhz"] = crossover / 1e6
            margins.append(margin)
        figures[f"pm{ota}_deg"] = worst(margins)
    return figures


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    log_path = run_dir / "run.log"
    try:
        if not log_path.is_file():
            raise Refused("no run.log")
        figures = analyse(run_dir, log_path.read_text(errors="replace"))
    except Refused as error:
        print(f"stability refused: {error}")
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
