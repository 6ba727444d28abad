import numpy as np
import pytest
from scipy.optimize import brentq

import stability_post as post


def test_tian_matches_known_return_ratio():
    # injection readings of a transconductor loop with gm = 1 mS into 100 kohm || 50 kohm,
    # whose return ratio is 33.3 (ngspice, voltage then current injection at 1 Hz)
    loop = post.tian_loop_gain(-1.94175e-07, 0.990291, 0.0194175, 970.87)
    assert loop.real == pytest.approx(33.33, rel=1e-3)


def two_pole(freq, dc_gain, f1, f2):
    s = 1j * freq
    return dc_gain / ((1 + s / f1) * (1 + s / f2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 9, 2401)
    loop = two_pole(freq, 1e4, 1e3, 20e6)
    margin, crossover = post.phase_margin(freq, loop)
    fc = brentq(lambda f: abs(two_pole(f, 1e4, 1e3, 20e6)) - 1.0, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(fc / 1e3)) - np.degrees(np.arctan(fc / 20e6))
    assert crossover == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.1)


def test_phase_margin_halves_with_second_pole_lower():
    freq = np.logspace(3, 9, 2401)
    high, _ = post.phase_margin(freq, two_pole(freq, 1e4, 1e3, 40e6))
    low, _ = post.phase_margin(freq, two_pole(freq, 1e4, 1e3, 5e6))
    assert high > 70 and low < 45


def test_no_crossing_is_refused():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(post.Refused):
        post.phase_margin(freq, np.full(len(freq), 10.0 + 0j))
    with pytest.raises(post.Refused):
        post.phase_margin(freq, np.full(len(freq), 0.5 + 0j))


def test_worst_phase_in_both_orders():
    assert post.worst([71.0, 58.0]) == 58.0
    assert post.worst([58.0, 71.0]) == 58.0
    with pytest.raises(post.Refused):
        post.worst([])


LOG = """op1_v1_mv = 0.1
op1_v2_mv = -0.2
op1_v3_mv = 0.0
ron1_max_kohm = 0.8
op2_v1_mv = 0.1
op2_v2_mv = 0.0
op2_v3_mv = 0.3
ron2_max_kohm = 0.8
op3_v1_mv = 0.2
op3_v2_mv = -0.1
op3_v3_mv = 0.1
roff3_min_mohm = 1e9
"""


def test_operating_point_off_vcm_voids(tmp_path):
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG.replace("op2_v3_mv = 0.3", "op2_v3_mv = 612.0"))


def test_open_switch_voids(tmp_path):
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG.replace("ron1_max_kohm = 0.8", "ron1_max_kohm = 210"))


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG)
    (tmp_path / "bad.dat").write_text("1 2 3\n")
    with pytest.raises(post.Refused):
        post.read_complex(tmp_path / "bad.dat")


def write_loop(folder, state, ota, loop):
    """Injection files whose double-injection result is the given loop gain."""
    freq = np.logspace(3, 9, 961)
    x = loop / (loop + 1.0)
    zero = np.zeros(len(freq))
    columns_v = [freq, x.real / 2, x.imag / 2, freq, zero, zero]
    columns_i = [freq, zero, zero, freq, np.ones(len(freq)), zero]
    np.savetxt(folder / f"stb_{state}_ota{ota}_v.dat", np.column_stack(columns_v))
    np.savetxt(folder / f"stb_{state}_ota{ota}_i.dat", np.column_stack(columns_i))
    return freq


def test_gap_margin_is_read_from_its_own_state(tmp_path):
    freq = np.logspace(3, 9, 961)
    for ota in (1, 2, 3):
        for state in ("p1", "p2"):
            write_loop(tmp_path, state, ota, two_pole(freq, 1e4, 1e3, 40e6))
        write_loop(tmp_path, "gap", ota, two_pole(freq, 1e4, 1e3, 4e6 * ota))
    figures = post.analyse(tmp_path, LOG)
    for ota in (1, 2, 3):
        f2 = 4e6 * ota
        fc = brentq(lambda f: abs(two_pole(f, 1e4, 1e3, f2)) - 1.0, 1e5, 1e9)
        expected = 180 - np.degrees(np.arctan(fc / 1e3)) - np.degrees(np.arctan(fc / f2))
        assert figures[f"pm{ota}_gap_deg"] == pytest.approx(expected, abs=0.1)
        assert figures[f"pm{ota}_deg"] > 70
    assert figures["pm1_gap_deg"] < figures["pm2_gap_deg"] < figures["pm3_gap_deg"] < 60


def test_gap_operating_point_off_vcm_voids(tmp_path):
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG.replace("op3_v2_mv = -0.1", "op3_v2_mv = -75.0"))


def test_conducting_switch_in_gap_voids(tmp_path):
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG.replace("roff3_min_mohm = 1e9", "roff3_min_mohm = 2.5"))
    with pytest.raises(post.Refused):
        post.analyse(tmp_path, LOG.replace("roff3_min_mohm = 1e9\n", ""))
