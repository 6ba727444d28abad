#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, load_table, report, run_dir  # noqa: E402

SAMPLE_BEFORE_EDGE = 30e-9     # end of each phase, ahead of the next clock edge
WINDOW = 20                    # last idle periods read
OTA_LIMIT_MV = 50.0            # a virtual ground further off vcm belongs to a railed OTA

# After 60 periods the slowest pole still moves the output by some tens of microvolts over
# the window. The window mean then lies within about two thirds of that drift of its settled
# value, so 100 uV keeps the error of the reading below 0.07 mV.
DRIFT_LIMIT = 100e-6


def read_params(deck_text):
    params = {}
    for name in ("lecsa_period", "lecsa_periods"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([a-z]?)\s*$", deck_text, re.M | re.I)
        if not match:
            raise Refused(f"deck has no readable .param {name}")
        scale = {"": 1.0, "u": 1e-6, "n": 1e-9}
        suffix = match.group(2).lower()
        if suffix not in scale:
            raise Refused(f"unreadable .param {name}")
        params[name] = float(match.group(1)) * scale[suffix]
    return params


def analyse(time, vout, vcm, grounds, params, design):
    period = params["lecsa_period"]
    periods = int(round(params["lecsa_periods"]))
    if periods < 2 * WINDOW:
        raise Refused("record too short")
    start = np.arange(periods - WINDOW, periods) * period
    end_phase1 = start + period / 2 - SAMPLE_BEFORE_EDGE
    end_phase2 = start + period - SAMPLE_BEFORE_EDGE
    if np.any(np.diff(time) < 0):
        raise Refused("waveform runs backwards in time")
    if time[0] > end_phase1[0] or time[-1] < end_phase2[-1]:
        raise Refused("waveform does not cover the window")

    # vout is read where the next stage samples it, at the end of phase 2
    output = np.interp(end_phase2, time, vout - vcm)
    drift = output[-5:].mean() - output[:5].mean()
    offset = output.mean()
    if abs(drift) > DRIFT_LIMIT:
        raise Refused(f"output drifts by {drift * 1e6:.1f} uV over the window")

    # integrators 1 and 3 take charge in phase 1, integrator 2 in phase 2
    figures = {"vout_offset_mv": offset * 1e3}
    referred = 0.0
    for ota, ends in ((1, end_phase1), (2, end_phase2), (3, end_phase1)):
        reading = np.interp(ends, time, grounds[ota - 1] - vcm).mean()
        if abs(reading) * 1e3 > OTA_LIMIT_MV:
            raise Refused(f"virtual ground {ota} sits {reading * 1e3:.1f} mV off vcm")
        gain = design["ota_to_vout"][f"ota{ota}"]["dc_gain"]
        figures[f"ota{ota}_offset_mv"] = reading * 1e3
        referred += gain * reading
    figures["referred_mv"] = referred * 1e3
    figures["difference_mv"] = (offset - referred) * 1e3
    figures["drift_uv"] = drift * 1e6
    return figures


def measure(folder):
    deck = folder / "run.sp"
    params = read_params(deck.read_text() if deck.is_file() else "")
    data = load_table(folder / "offset_filter.dat", 10)
    time = data[:, 0]
    vout, vcm, g1, g2, g3 = (data[:, 2 * k + 1] for k in range(5))
    return analyse(time, vout, vcm, (g1, g2, g3), params, json.loads(DESIGN_FILE.read_text()))


def main():
    folder = run_dir()
    return report("offset_filter", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
