#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, load_table, report, run_dir  # noqa: E402

SAMPLE_BEFORE_EDGE = 30e-9     # end of phase 2, ahead of the next rising clock edge
OFFSET_WINDOW = 20             # idle periods for offset, drift and supply current
DRIFT_LIMIT = 20e-6            # V over the offset window
OFFSET_SHARE_MV = 5.0          # charge-injection share of the output offset budget
PHASE_LIMIT_DEG = 30.0         # a larger phase error in band is a wrong sign
TIMING_BAND = 10e3             # below it a 3% shift of the response moves the phase by 0.6 degree,
TIMING_LIMIT_DEG = 2.0         # while one period of delay moves it by 3.6 degrees
PASS_EDGE = 40e3
STOP_FREQ = 200e3


def read_params(deck_text):
    params = {}
    for name in ("lecsa_period", "lecsa_idle", "lecsa_record", "lecsa_amp"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)(\w*)", deck_text, re.M)
        if not match:
            raise Refused(f"deck has no .param {name}")
        value = float(match.group(1))
        suffix = match.group(2).lower()
        scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
        if suffix not in scale:
            raise Refused(f"unreadable .param {name}")
        params[name] = value * scale[suffix]
    return params


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, each pair being (scale, vector)."""
    data = load_table(path, 2 * columns)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise Refused(f"waveform {path} runs backwards in time")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def sample_instants(period, count):
    return (np.arange(count) + 1) * period - SAMPLE_BEFORE_EDGE


def sample_output(time, vout, vcm, period, count):
    """vout - vcm at the end of phase 2 of each of the first count periods."""
    instants = sample_instants(period, count)
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise Refused("waveform does not cover the record")
    return np.interp(instants, time, vout - vcm)


def frequency_response(h, freqs, fs):
    k = np.arange(len(h))
    return np.exp(-2j * np.pi * np.outer(freqs, k) / fs) @ h


def f3db(freqs, magnitude):
    ref = magnitude[0]
    below = np.nonzero(magnitude < ref / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise Refused("no -3 dB crossing")
    k = below[0]
    m0, m1 = 20 * np.log10(magnitude[k - 1] / ref), 20 * np.log10(magnitude[k] / ref)
    return freqs[k - 1] + (freqs[k] - freqs[k - 1]) * (-3.0103 - m0) / (m1 - m0)


def analyse(time, vout, vcm, isup, params, design):
    period = params["lecsa_period"]
    idle = int(round(params["lecsa_idle"]))
    record = int(round(params["lecsa_record"]))
    amp = params["lecsa_amp"]
    fs = 1.0 / period
    if idle < OFFSET_WINDOW or record < 1:
        raise Refused("record too short")
    samples = sample_output(time, vout, vcm, period, idle + record)
    window = samples[idle - OFFSET_WINDOW: idle]
    # ends of the window, five periods each, so that the solver's sample-to-sample noise
    # (about 6 uV rms at reltol 1e-4) does not read as drift
    drift = window[-5:].mean() - window[:5].mean()
    if abs(drift) > DRIFT_LIMIT:
        raise Refused(f"output drifts by {drift * 1e6:.1f} uV over the idle window")
    baseline = window.mean()
    h = (samples[idle: idle + record] - baseline) / amp

    fit_num = np.asarray(design["numerator"])
    fit_den = np.asarray(design["denominator"])
    band = np.linspace(0.0, PASS_EDGE, 81)
    x = np.exp(-2j * np.pi * band / fs)
    fitted = np.polynomial.polynomial.polyval(x, fit_num) / np.polynomial.polynomial.polyval(x, fit_den)
    measured = frequency_response(h, band, fs)
    phase = np.degrees(np.abs(np.angle(measured / fitted)))
    if phase.max() > PHASE_LIMIT_DEG:
        raise Refused(f"response departs from the fitted H(z) by {phase.max():.0f} degrees in band")
    if phase[band <= TIMING_BAND].max() > TIMING_LIMIT_DEG:
        raise Refused("response is shifted in time against the fitted H(z)")
    passband = float(np.max(np.abs(20 * np.log10(np.abs(measured) / np.abs(fitted)))))

    wide = np.linspace(0.0, 2 * STOP_FREQ, 8001)
    wide_mag = np.abs(frequency_response(h, wide, fs))
    f3 = f3db(wide, wide_mag)
    design_f3 = design["f3db_hz"]
    stop = np.abs(frequency_response(h, [STOP_FREQ], fs))[0]

    t0, t1 = idle * period - OFFSET_WINDOW * period, idle * period
    inside = (time >= t0) & (time <= t1)
    if inside.sum() < 2:
        raise Refused("no supply samples in the idle window")
    supply = -np.trapezoid(isup[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    figures = {
        "passband_error_db": passband,
        "f3db_error_pct": 100.0 * (f3 - design_f3) / design_f3,
        "f3db_khz": f3 / 1e3,
        "atten_200k_db": float(20 * np.log10(wide_mag[0] / stop)),
        "supply_ua": supply * 1e6,
        "drift_uv": drift * 1e6,
    }
    offset_mv = baseline * 1e3
    if abs(offset_mv) <= OFFSET_SHARE_MV:
        figures["offset_mv"] = offset_mv
    else:
        figures["offset_over_share_mv"] = offset_mv
    return figures, h


def deck_params(folder):
    deck = folder / "run.sp"
    return read_params(deck.read_text() if deck.is_file() else "")


def measure(folder):
    params = deck_params(folder)
    time, (vout, vcm, isup) = read_wrdata(folder / "response.dat", 3)
    figures, h = analyse(time, vout, vcm, isup, params, json.loads(DESIGN_FILE.read_text()))
    np.savetxt(folder / "impulse.txt", h)
    return figures


def main():
    folder = run_dir()
    return report("response", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
