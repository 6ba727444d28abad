#!/usr/bin/env python3
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, report, run_dir  # noqa: E402
from response_post import read_wrdata, sample_output  # noqa: E402

PERIOD = 1e-6
FREQUENCY = 5e3
SETTLE = 150                   # periods, 16 time constants of the slowest pole
RECORD = 400                   # two cycles of 5 kHz, so every harmonic falls on a bin
HARMONICS = range(2, 11)
FLOOR_SCALE = 10               # the floor run's amplitude is the tone's over this
AMPLITUDE_TOLERANCE = 0.05     # share by which the fundamental may leave amp times |H|
FILES = {"tone": "thd_tone.dat", "floor": "thd_floor.dat"}


# SPECTRUM
def harmonic_bins(count, cycles, harmonics=HARMONICS):
    """FFT bin of each harmonic, folded about the Nyquist frequency."""
    bins = {}
    for h in harmonics:
        index = (h * cycles) % count
        bins[h] = count - index if index > count // 2 else index
    return bins


def spectrum_figures(samples, fs=1.0 / PERIOD, frequency=FREQUENCY, harmonics=HARMONICS):
    """Amplitude of the fundamental and THD of a coherent record, from the FFT bins of the harmonics."""
    samples = np.asarray(samples, float)
    count = len(samples)
    cycles = frequency * count / fs
    if count < 64 or abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise Refused("sine record is not coherent")
    cycles = int(round(cycles))
    if not np.all(np.isfinite(samples)):
        raise Refused("sine record holds non-finite values")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise Refused("no fundamental in the sine record")
    bins = harmonic_bins(count, cycles, harmonics)
    if cycles in bins.values() or 0 in bins.values():
        raise Refused("a harmonic falls on the fundamental or on DC")
    levels = {h: 20 * math.log10(max(spectrum[k], 1e-300) / fundamental) for h, k in bins.items()}
    power = sum(spectrum[k] ** 2 for k in bins.values())
    thd = 10 * math.log10(max(power, 1e-300)) - 20 * math.log10(fundamental)
    return {"amplitude_v": 2 * fundamental / count, "thd_dbc": thd, "harmonics_dbc": levels}


# FLOOR
def floor_figures(thd_tone, thd_floor, scale=FLOOR_SCALE):
    """Floor of the tone's THD from the same deck at amplitude / scale.

    A harmonic of the filter falls against its fundamental as the amplitude does, by 20 dB a
    decade for the second and 40 dB for the third, while an error of the solver is fixed in
    volts and rises by 20 dB. Referred to the full tone, a floor-bound THD reads equal to its
    floor and a distortion-bound one 40 dB (second harmonic) to 60 dB (third) above it.
    """
    floor = thd_floor - 20 * math.log10(scale)
    return {"floor_dbc": floor, "margin_db": thd_tone - floor}


# RECORD
def expected_gain(frequency=FREQUENCY):
    design = json.loads(DESIGN_FILE.read_text())
    z = np.exp(-2j * np.pi * frequency / design["fs_hz"])
    numerator = np.polynomial.polynomial.polyval(z, design["numerator"])
    denominator = np.polynomial.polynomial.polyval(z, design["denominator"])
    return float(abs(numerator / denominator))


def record_samples(path, settle=SETTLE, record=RECORD):
    time, (vout, vcm) = read_wrdata(path, 2)
    return sample_output(time, vout, vcm, PERIOD, settle + record)[settle:]


def measure_record(path, amplitude, gain):
    figures = spectrum_figures(record_samples(path))
    expected = amplitude * gain
    if abs(figures["amplitude_v"] - expected) > AMPLITUDE_TOLERANCE * expected:
        raise Refused(f"{Path(path).name}: fundamental of {figures['amplitude_v']:.4g} V "
                      f"where {expected:.4g} V is expected")
    return figures


def measure(folder, amplitude, scale=FLOOR_SCALE):
    """THD of the tone, its floor from the run at amplitude / scale, and the harmonics of both."""
    folder = Path(folder)
    gain = expected_gain()
    tone = measure_record(folder / FILES["tone"], amplitude, gain)
    low = measure_record(folder / FILES["floor"], amplitude / scale, gain)
    figures = {"thd_dbc": tone["thd_dbc"]}
    figures.update(floor_figures(tone["thd_dbc"], low["thd_dbc"], scale))
    figures["thd_floor_run_dbc"] = low["thd_dbc"]
    figures["amplitude_v"] = tone["amplitude_v"]
    for h in range(2, 6):
        figures[f"h{h}_dbc"] = tone["harmonics_dbc"][h]
    for h in range(2, 4):
        figures[f"h{h}_floor_run_dbc"] = low["harmonics_dbc"][h]
    return figures


def main(argv):
    """Measure a run folder again: thd_post.py [FOLDER] AMPLITUDE."""
    if len(argv) not in (2, 3):
        print("usage: thd_post.py [FOLDER] AMPLITUDE")
        return 2
    folder = Path(argv[1]) if len(argv) == 3 else run_dir()
    try:
        amplitude = float(argv[-1])
    except ValueError:
        print(f"thd_transistors refused: amplitude {argv[-1]!r} is not a number")
        return 2
    return report("thd_transistors", lambda: measure(folder, amplitude))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
