import json
from pathlib import Path

import numpy as np
import pytest

import noise_post
import offset_post

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "lecsa_design.json").read_text())


def spectrum(white, flicker_at_1hz, gain, bandwidth):
    freq = np.logspace(0, 9, 1801)
    inoise = np.sqrt(white + flicker_at_1hz / freq)
    onoise = inoise * gain / np.sqrt(1 + (freq / bandwidth) ** 2)
    return freq, onoise, inoise


def test_white_noise_is_folded():
    freq, onoise, inoise = spectrum(1e-16, 0.0, 2.0, 1e6)
    grid = np.linspace(0, 40e3, 81)
    white, flicker = noise_post.ota_contribution(freq, onoise, inoise, grid, np.ones(81), 1e6)
    sampled = 1e-16 * np.pi / 2 * 1e6          # input-referred, single-pole noise bandwidth
    assert white == pytest.approx(2 * sampled / 1e6 * 40e3, rel=0.03)
    assert flicker == pytest.approx(0.0, abs=1e-20)


def test_flicker_is_taken_in_band_and_scaled():
    freq, onoise, inoise = spectrum(1e-18, 1e-12, 2.0, 1e6)
    grid = np.linspace(0, 40e3, 81)
    _, flicker = noise_post.ota_contribution(freq, onoise, inoise, grid, np.ones(81), 1e6)
    assert flicker == pytest.approx(1e-12 * np.log(40e3), rel=0.03)
    _, doubled = noise_post.ota_contribution(freq, onoise, inoise, grid, 2 * np.ones(81), 1e6)
    assert doubled == pytest.approx(4 * flicker, rel=1e-6)


def test_noise_sweep_missing_or_garbled(tmp_path):
    with pytest.raises(noise_post.Refused):
        noise_post.read_spectrum(tmp_path / "noise_ota1.dat")
    (tmp_path / "noise_ota1.dat").write_text("1 -1 1 2\n" * 30)
    with pytest.raises(noise_post.Refused):
        noise_post.read_spectrum(tmp_path / "noise_ota1.dat")


def test_offset_referred_through_gains():
    log = "vos1_mv = 1.0\nvos2_mv = 3.0\nvos3_mv = -0.5\n"
    gains = [DESIGN["ota_to_vout"][f"ota{k}"]["dc_gain"] for k in (1, 2, 3)]
    figures = offset_post.analyse(log, DESIGN)
    expected = gains[0] * 1.0 + gains[1] * 3.0 - gains[2] * 0.5
    assert figures["mismatch_mv"] == pytest.approx(expected)
    assert figures["output_mv"] == pytest.approx(expected + 5.0)
    assert figures["output_low_mv"] == pytest.approx(expected - 5.0)
    swapped = offset_post.analyse("vos1_mv = -0.5\nvos2_mv = 3.0\nvos3_mv = 1.0\n", DESIGN)
    assert swapped["mismatch_mv"] != pytest.approx(expected)


def test_offset_missing_or_railed():
    with pytest.raises(offset_post.Refused):
        offset_post.analyse("vos1_mv = 1.0\nvos3_mv = 1.0\n", DESIGN)
    with pytest.raises(offset_post.Refused):
        offset_post.analyse("vos1_mv = 1.0\nvos2_mv = 700\nvos3_mv = 1.0\n", DESIGN)
