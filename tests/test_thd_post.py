import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import thd_post  # noqa: E402
import thd_transistors  # noqa: E402
from lecsa_post import Refused  # noqa: E402
from response_post import SAMPLE_BEFORE_EDGE  # noqa: E402

FS = 1.0 / thd_post.PERIOD
COUNT = thd_post.SETTLE + thd_post.RECORD
VCM = 0.9
GAIN = thd_post.expected_gain()


def tone(amplitude, second=0.0, third=0.0, count=thd_post.RECORD):
    """Coherent 5 kHz record with second and third harmonics given in volts."""
    phase = 2 * np.pi * thd_post.FREQUENCY * np.arange(count) / FS
    return amplitude * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)


def curved(amplitude, k2=0.0, k3=0.0, error=0.0, count=thd_post.RECORD):
    """A weakly curved stage driven at amplitude, with an error fixed in volts on harmonics 2 and 3."""
    phase = 2 * np.pi * thd_post.FREQUENCY * np.arange(count) / FS
    x = amplitude * np.sin(phase)
    return x + k2 * x ** 2 + k3 * x ** 3 + error * (np.sin(2 * phase + 1.0) + np.sin(3 * phase + 2.0))


def write_wrdata(path, samples, settle=thd_post.SETTLE):
    """An ngspice wrdata file whose output at each sampling instant is vcm plus the samples."""
    values = np.concatenate([np.zeros(settle), samples])
    instants = (np.arange(len(values)) + 1) * thd_post.PERIOD - SAMPLE_BEFORE_EDGE
    time = np.concatenate([[0.0], instants])
    vout = VCM + np.concatenate([[0.0], values])
    vcm = np.full_like(time, VCM)
    np.savetxt(path, np.column_stack([time, vout, time, vcm]))


# SPECTRUM
def test_thd_of_known_harmonics():
    figures = thd_post.spectrum_figures(tone(0.25, second=2e-4, third=5e-5))
    expected = 10 * math.log10((2e-4 ** 2 + 5e-5 ** 2) / 0.25 ** 2)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.25, rel=1e-9)
    assert figures["harmonics_dbc"][2] == pytest.approx(20 * math.log10(2e-4 / 0.25), abs=0.01)
    assert figures["harmonics_dbc"][3] == pytest.approx(20 * math.log10(5e-5 / 0.25), abs=0.01)


def test_doubled_harmonic_shows():
    base = thd_post.spectrum_figures(tone(0.25, third=1e-4))["thd_dbc"]
    doubled = thd_post.spectrum_figures(tone(0.25, third=2e-4))["thd_dbc"]
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.01)


def test_high_harmonics_fold_onto_their_bins():
    assert thd_post.harmonic_bins(400, 2, range(2, 11)) == {h: 2 * h for h in range(2, 11)}
    assert thd_post.harmonic_bins(10, 3, [2, 3]) == {2: 4, 3: 1}


def test_incoherent_record_refused():
    with pytest.raises(Refused):
        thd_post.spectrum_figures(tone(0.25, count=thd_post.RECORD - 7))


def test_harmonic_on_the_fundamental_refused():
    samples = np.sin(2 * np.pi * 6 * np.arange(66) / 66)
    with pytest.raises(Refused):
        thd_post.spectrum_figures(samples, fs=1.0, frequency=6 / 66)


# FLOOR
def test_floor_bound_pair():
    error = 1.6e-6
    full = thd_post.spectrum_figures(curved(0.25, error=error))["thd_dbc"]
    low = thd_post.spectrum_figures(curved(0.025, error=error))["thd_dbc"]
    figures = thd_post.floor_figures(full, low)
    assert figures["floor_dbc"] == pytest.approx(full, abs=0.01)
    assert figures["margin_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("k2, k3, margin", [(1e-3, 0.0, 40.0), (0.0, 1e-3, 60.0)])
def test_distortion_bound_pair(k2, k3, margin):
    full = thd_post.spectrum_figures(curved(0.25, k2=k2, k3=k3))["thd_dbc"]
    low = thd_post.spectrum_figures(curved(0.025, k2=k2, k3=k3))["thd_dbc"]
    figures = thd_post.floor_figures(full, low)
    assert figures["margin_db"] == pytest.approx(margin, abs=0.05)
    assert figures["floor_dbc"] == pytest.approx(full - margin, abs=0.05)


def test_floor_pair_read_in_both_orders():
    full = thd_post.spectrum_figures(curved(0.25, k2=1e-3))["thd_dbc"]
    low = thd_post.spectrum_figures(curved(0.025, k2=1e-3))["thd_dbc"]
    assert thd_post.floor_figures(full, low)["margin_db"] == pytest.approx(40.0, abs=0.05)
    assert thd_post.floor_figures(low, full)["margin_db"] == pytest.approx(0.0, abs=0.05)


# RECORDS
def test_measure_from_files(tmp_path):
    write_wrdata(tmp_path / thd_post.FILES["tone"], GAIN * curved(0.25, k2=4e-3, error=1e-7))
    write_wrdata(tmp_path / thd_post.FILES["floor"], GAIN * curved(0.025, k2=4e-3, error=1e-7))
    figures = thd_post.measure(tmp_path, 0.25)
    second = 4e-3 * 0.25 ** 2 / 2
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(second / 0.25), abs=0.05)
    assert figures["amplitude_v"] == pytest.approx(0.25 * GAIN, rel=1e-6)
    assert figures["margin_db"] == pytest.approx(40.0, abs=1.0)


def test_missing_file_refused(tmp_path):
    write_wrdata(tmp_path / thd_post.FILES["tone"], GAIN * curved(0.25))
    with pytest.raises(Refused):
        thd_post.measure(tmp_path, 0.25)


def test_garbled_file_refused(tmp_path):
    write_wrdata(tmp_path / thd_post.FILES["tone"], GAIN * curved(0.25))
    (tmp_path / thd_post.FILES["floor"]).write_text("0 0.9 0 0.9\n0.5 nine 0.5 0.9\n" * 20)
    with pytest.raises(Refused):
        thd_post.measure(tmp_path, 0.25)


def test_short_record_refused(tmp_path):
    write_wrdata(tmp_path / thd_post.FILES["tone"], GAIN * curved(0.25)[:300])
    write_wrdata(tmp_path / thd_post.FILES["floor"], GAIN * curved(0.025))
    with pytest.raises(Refused):
        thd_post.measure(tmp_path, 0.25)


def test_wrong_amplitude_refused(tmp_path):
    write_wrdata(tmp_path / thd_post.FILES["tone"], GAIN * curved(0.25))
    write_wrdata(tmp_path / thd_post.FILES["floor"], GAIN * curved(0.25))
    with pytest.raises(Refused):
        thd_post.measure(tmp_path, 0.25)


def test_main_refuses_a_bad_amplitude(tmp_path, capsys):
    assert thd_post.main(["thd_post.py", str(tmp_path), "big"]) == 2
    assert "refused" in capsys.readouterr().out


# AMPLITUDE AND DECKS
def test_amplitude_default_and_override():
    assert thd_transistors.amplitude_from({"SIGNOFF_VCM": "0.9"}, "") == 0.25
    assert thd_transistors.amplitude_from({"SIGNOFF_AMP": "0.35", "SIGNOFF_VCM": "0.81"},
                                          ".param amp=0.35\n") == 0.35


@pytest.mark.parametrize("environment, header", [
    ({"SIGNOFF_AMP": "0.3x", "SIGNOFF_VCM": "0.9"}, ""),
    ({"SIGNOFF_AMP": "0.95", "SIGNOFF_VCM": "0.9"}, ""),
    ({"SIGNOFF_AMP": "-0.1", "SIGNOFF_VCM": "0.9"}, ""),
    ({"SIGNOFF_VCM": "0.9"}, ".param amp=0.3\n"),
])
def test_bad_amplitude_refused(environment, header):
    with pytest.raises(Refused):
        thd_transistors.amplitude_from(environment, header)


def test_deck_sets_the_amplitude_once():
    text = thd_transistors.deck_text("floor", 0.035, "/h.spice", "/c.spice")
    assert re.findall(r"^\.param\s+\w*amp\w*\s*=\s*(\S+)", text, re.M | re.I) == ["0.035"]
    assert ".tran 50n 0.00055\n" in text
    assert "wrdata thd_floor.dat" in text


def test_run_parameter_that_the_deck_sets_refused():
    thd_transistors.check_header(".param vdd=1.62\n.param amp=0.3\n")
    with pytest.raises(Refused):
        thd_transistors.check_header(".param vdd=1.62\n.param lecsa_amp=0.3\n")


@pytest.mark.parametrize("text", ["1e-2", "1e-9", "tight"])
def test_bad_reltol_refused(text):
    with pytest.raises(Refused):
        thd_transistors.reltol_from({"SIGNOFF_RELTOL": text})


def test_reltol_default_and_override():
    assert thd_transistors.reltol_from({}) == 1e-5
    reltol = thd_transistors.reltol_from({"SIGNOFF_RELTOL": "1e-4"})
    text = thd_transistors.deck_text("tone", 0.25, "/h.spice", "/c.spice", reltol)
    assert ".option reltol=0.0001 klu\n" in text
