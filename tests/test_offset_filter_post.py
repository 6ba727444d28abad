import json
from pathlib import Path

import numpy as np
import pytest

import offset_filter_post as post

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
PARAMS = {"lecsa_period": 1e-6, "lecsa_periods": 60}
VCM = 0.9


def idle_record(vout_mv=3.5, ramp_mv=0.0):
    """Waveforms whose phase-1 and phase-2 levels differ, so a reading in the wrong phase shows."""
    time = np.arange(0.0, 60e-6 + 1e-12, 10e-9)
    phase1 = (time % 1e-6) < 0.5e-6
    vcm = np.full(len(time), VCM)
    g1 = VCM + np.where(phase1, 1.0e-3, 6.0e-3)
    g2 = VCM + np.where(phase1, 4.0e-3, -2.0e-3)
    g3 = VCM + np.where(phase1, 0.5e-3, -3.0e-3)
    vout = VCM + 1e-3 * np.where(phase1, 9.0, vout_mv) + 1e-3 * ramp_mv * time / time[-1]
    return time, vout, vcm, (g1, g2, g3)


def test_known_offsets_are_referred():
    time, vout, vcm, grounds = idle_record(vout_mv=3.5)
    figures = post.analyse(time, vout, vcm, grounds, PARAMS, DESIGN)
    gain1 = DESIGN["ota_to_vout"]["ota1"]["dc_gain"]
    gain3 = DESIGN["ota_to_vout"]["ota3"]["dc_gain"]
    referred = gain1 * 1.0 + gain3 * 0.5
    assert figures["ota1_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ota2_offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["ota3_offset_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vout_offset_mv"] == pytest.approx(3.5, abs=1e-6)
    assert figures["referred_mv"] == pytest.approx(referred, abs=1e-6)
    assert figures["difference_mv"] == pytest.approx(3.5 - referred, abs=1e-6)


def test_difference_has_its_sign():
    time, vout, vcm, grounds = idle_record(vout_mv=2.0)
    figures = post.analyse(time, vout, vcm, grounds, PARAMS, DESIGN)
    assert figures["difference_mv"] < -1.0


def test_drifting_output_is_refused():
    time, vout, vcm, grounds = idle_record(ramp_mv=1.0)
    with pytest.raises(post.Refused):
        post.analyse(time, vout, vcm, grounds, PARAMS, DESIGN)


def test_railed_ground_is_refused():
    time, vout, vcm, (g1, g2, g3) = idle_record()
    with pytest.raises(post.Refused):
        post.analyse(time, vout, vcm, (g1, g2, g3 + 0.6), PARAMS, DESIGN)


def test_short_record_is_refused():
    time, vout, vcm, grounds = idle_record()
    keep = time < 45e-6
    with pytest.raises(post.Refused):
        post.analyse(time[keep], vout[keep], vcm[keep], [g[keep] for g in grounds], PARAMS, DESIGN)


def test_deck_parameters():
    params = post.read_params(".param lecsa_period = 1u\n.param lecsa_periods = 60\n")
    assert params == {"lecsa_period": 1e-6, "lecsa_periods": 60.0}
    with pytest.raises(post.Refused):
        post.read_params(".param lecsa_period = 1u\n")
    with pytest.raises(post.Refused):
        post.read_params(".param lecsa_period = 1q\n.param lecsa_periods = 60\n")


def test_missing_or_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param lecsa_period = 1u\n.param lecsa_periods = 60\n")
    with pytest.raises(post.Refused):
        post.measure(tmp_path)
    (tmp_path / "offset_filter.dat").write_text("0 0.9 0 0.9\n" * 20)
    with pytest.raises(post.Refused):
        post.measure(tmp_path)
    (tmp_path / "offset_filter.dat").write_text("0 0.9 0 0.9 0 0.9 0 0.9 0 nan\n" * 20)
    with pytest.raises(post.Refused):
        post.measure(tmp_path)
