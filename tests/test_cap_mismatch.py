import json
from pathlib import Path

import numpy as np
import pytest

import cap_mismatch

ROOT = Path(__file__).resolve().parent.parent


def design():
    return json.loads((ROOT / "design" / "lecsa_design.json").read_text())


def test_unit_sigma_of_the_kit():
    # 2.8% over the side of a 6.92 um unit less 0.025 um
    assert cap_mismatch.unit_sigma(6.92) == pytest.approx(0.004061, rel=1e-3)
    assert cap_mismatch.unit_sigma(15.66) == pytest.approx(0.001791, rel=1e-3)


def test_ratio_of_two_arrays():
    rng = np.random.default_rng(3)
    values = cap_mismatch.draw_arrays({"a": 4, "b": 9}, {"a": 0.01, "b": 0.01}, rng, 40000)
    ratio = values["a"] / values["b"]
    assert ratio.mean() == pytest.approx(1.0, abs=2e-4)
    assert ratio.std() == pytest.approx(0.01 * np.sqrt(1 / 4 + 1 / 9), rel=0.03)


def test_no_mismatch_gives_the_fitted_response(monkeypatch):
    monkeypatch.setattr(cap_mismatch, "MISMATCH_PCT_UM", 0.0)
    f3_error, passband, _ = cap_mismatch.spread(design(), draws=2)
    assert np.max(np.abs(f3_error)) < 1e-3
    assert np.max(passband) < 1e-6


def test_spread_follows_the_unit_sigma(monkeypatch):
    small, _, _ = cap_mismatch.spread(design(), draws=400, seed=5)
    monkeypatch.setattr(cap_mismatch, "MISMATCH_PCT_UM", 2 * cap_mismatch.MISMATCH_PCT_UM)
    large, _, _ = cap_mismatch.spread(design(), draws=400, seed=5)
    assert large.std() / small.std() == pytest.approx(2.0, rel=0.02)


def test_missing_or_garbled_design_fails():
    broken = design()
    del broken["counts"]["C23"]
    with pytest.raises(ValueError):
        cap_mismatch.spread(broken, draws=2)
    garbled = design()
    garbled["numerator"] = ["x", 1, 2, 3]
    with pytest.raises(ValueError):
        cap_mismatch.spread(garbled, draws=2)
    empty = design()
    empty["counts"]["C0"] = 0
    with pytest.raises(ValueError):
        cap_mismatch.spread(empty, draws=2)
