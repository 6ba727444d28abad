import json
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import response_post as post

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
PARAMS = {"lecsa_period": 1e-6, "lecsa_idle": 100, "lecsa_record": 200, "lecsa_amp": 0.3}
VCM = 0.9


def waveform(h, offset=0.0, leftover=None):
    """vout held over each period, as a sampled-data filter output."""
    periods = PARAMS["lecsa_idle"] + PARAMS["lecsa_record"]
    level = np.full(periods, offset)
    level[PARAMS["lecsa_idle"]:] += PARAMS["lecsa_amp"] * np.asarray(h)[: PARAMS["lecsa_record"]]
    if leftover is not None:
        level[: PARAMS["lecsa_idle"]] += leftover
    starts = np.arange(periods) * PARAMS["lecsa_period"]
    time = np.ravel(np.column_stack([starts, starts + PARAMS["lecsa_period"] - 1e-9]))
    vout = VCM + np.repeat(level, 2)
    return time, vout, np.full_like(time, VCM), np.full_like(time, -300e-6)


def design_impulse():
    impulse = np.zeros(PARAMS["lecsa_record"])
    impulse[0] = 1.0
    return signal.lfilter(DESIGN["numerator"], DESIGN["denominator"], impulse)


def test_recovers_fitted_response():
    figures, h = post.analyse(*waveform(design_impulse(), offset=2e-3), PARAMS, DESIGN)
    assert figures["passband_error_db"] < 0.01
    assert abs(figures["f3db_error_pct"]) < 0.1
    assert figures["atten_200k_db"] == pytest.approx(DESIGN["atten_200k_db"], abs=0.1)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["supply_ua"] == pytest.approx(300.0)


def test_factor_of_two_is_caught():
    figures, _ = post.analyse(*waveform(2 * design_impulse()), PARAMS, DESIGN)
    assert figures["passband_error_db"] == pytest.approx(6.02, abs=0.05)


def test_swapped_sign_is_refused():
    with pytest.raises(post.Refused):
        post.analyse(*waveform(-design_impulse()), PARAMS, DESIGN)


def test_one_period_late_is_refused():
    late = np.concatenate([[0.0], design_impulse()[:-1]])
    with pytest.raises(post.Refused):
        post.analyse(*waveform(late), PARAMS, DESIGN)


def test_decaying_leftover_is_refused():
    # ring of the slowest pole (9 periods) from a start 40 periods before the window's end
    n = np.arange(PARAMS["lecsa_idle"])
    leftover = 0.1 * np.exp(-(n - 60) / 9.3)
    with pytest.raises(post.Refused):
        post.analyse(*waveform(design_impulse(), leftover=leftover), PARAMS, DESIGN)


def test_large_offset_withholds_offset_figure():
    figures, _ = post.analyse(*waveform(design_impulse(), offset=-8e-3), PARAMS, DESIGN)
    assert "offset_mv" not in figures
    assert figures["offset_over_share_mv"] == pytest.approx(-8.0, abs=1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(post.Refused):
        post.read_wrdata(tmp_path / "response.dat", 3)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "response.dat"
    path.write_text("0 0.9 0 0.9\n1e-9 nan 1e-9 0.9\n" * 20)
    with pytest.raises(post.Refused):
        post.read_wrdata(path, 3)
    path.write_text("time vout\n1 2\n")
    with pytest.raises(post.Refused):
        post.read_wrdata(path, 3)


def test_short_record_fails():
    time, vout, vcm, isup = waveform(design_impulse())
    keep = time < 250e-6
    with pytest.raises(post.Refused):
        post.analyse(time[keep], vout[keep], vcm[keep], isup[keep], PARAMS, DESIGN)


def test_deck_parameters_are_read():
    text = (ROOT / "benches" / "response.sp").read_text()
    params = post.read_params(text)
    assert params == {"lecsa_period": 1e-6, "lecsa_idle": 100, "lecsa_record": 100, "lecsa_amp": 0.3}
    with pytest.raises(post.Refused):
        post.read_params(text.replace(".param lecsa_amp", "* gone"))


def test_passband_shift_of_known_change():
    import strays_post

    h = design_impulse()
    assert strays_post.passband_shift(h, h, 1e6) == pytest.approx(0.0, abs=1e-12)
    assert strays_post.passband_shift(h, 1.0116 * h, 1e6) == pytest.approx(0.1, abs=1e-3)
