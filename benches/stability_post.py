#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

from lecsa_post import Refused, load_table, read_log, read_log_figures, report, run_dir

OP_LIMIT_MV = 50.0        # every OTA output must sit this close to vcm
RON_LIMIT_KOHM = 8.0      # a tied switch above twice the switch budget is not conducting
ROFF_LIMIT_MOHM = 100.0   # a switch below the hold resistor in the gap is not open


def read_complex(path):
    """frequency and two complex vectors from an ngspice wrdata file of two AC vectors."""
    data = load_table(path, 6)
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


def check_operating_point(log, state):
    for node in ("v1", "v2", "v3"):
        name = f"op{state}_{node}_mv"
        if name not in log:
            raise Refused(f"no operating point {name}")
        if abs(log[name]) > OP_LIMIT_MV:
            raise Refused(f"{name} = {log[name]:.1f} is off vcm")


def check_frozen_phases(log):
    """Void a frozen-phase bench unless every OTA sits at vcm and the on switches conduct."""
    for phase in (1, 2):
        check_operating_point(log, phase)
        ron = log.get(f"ron{phase}_max_kohm")
        if ron is None or not ron < RON_LIMIT_KOHM:
            raise Refused(f"switches of phase {phase} do not conduct ({ron} kohm)")


def check_gap(log):
    """Void the gap state unless every OTA sits at vcm and every switch is open.

    In the gap no switch conducts, so the check that stands for the on-resistance of the
    phases is the smallest channel resistance of all switches, against the hold resistor.
    """
    check_operating_point(log, 3)
    roff = log.get("roff3_min_mohm")
    if roff is None or not roff >= ROFF_LIMIT_MOHM:
        raise Refused(f"a switch conducts in the gap ({roff} Mohm)")


def loop_margin(folder, state, ota):
    freq, a, b = read_complex(Path(folder) / f"stb_{state}_ota{ota}_v.dat")
    freq_i, c, d = read_complex(Path(folder) / f"stb_{state}_ota{ota}_i.dat")
    if len(freq) != len(freq_i) or np.any(freq != freq_i):
        raise Refused("injection runs differ in frequency")
    return phase_margin(freq, tian_loop_gain(a, b, c, d))


def analyse(run_dir, log_text):
    log = read_log_figures(log_text)
    check_frozen_phases(log)
    check_gap(log)
    figures = {}
    for ota in (1, 2, 3):
        margins = []
        for phase in (1, 2):
            margin, crossover = loop_margin(run_dir, f"p{phase}", ota)
            figures[f"pm{ota}_phase{phase}_deg"] = margin
            figures[f"ugf{ota}_phase{phase}_mhz"] = crossover / 1e6
            margins.append(margin)
        figures[f"pm{ota}_deg"] = worst(margins)
    for ota in (1, 2, 3):
        margin, crossover = loop_margin(run_dir, "gap", ota)
        figures[f"pm{ota}_gap_deg"] = margin
        figures[f"ugf{ota}_gap_mhz"] = crossover / 1e6
    return figures


def main():
    folder = run_dir()
    return report("stability", lambda: analyse(folder, read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
