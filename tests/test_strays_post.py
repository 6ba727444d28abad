import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import response_post
import strays_post as post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "strays.sp"
DESIGN = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
PERIOD = 1e-6
VCM = 0.9

# array on each stepped bottom-plate node, and its integrator
ARRAYS = {"l0": ("C0", "int3"), "l3": ("C3", "int3"), "l23": ("C23", "int3"), "lda": ("Ca", "int3"),
          "l1": ("C1", "int1"), "l21": ("C21", "int1"), "l2": ("C2", "int2"),
          "l12": ("C12", "int2"), "l32": ("C32", "int2")}

# OFFSETS IN A PERIOD
# vout holds its level over the period; a probe's current is a triangle in each phase
# (0 at +20 ns, peak at +70 ns, 0 at +120 ns), so its charge is the peak times 50 ns
GRID = np.array([0, 20, 70, 120, 499, 500, 520, 570, 620, 999]) * 1e-9


def deck_params():
    return response_post.read_params(DECK.read_text())


def design_impulse(count):
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(DESIGN["numerator"], DESIGN["denominator"], impulse)


def waveforms(params, h, peaks):
    """Time and named vectors of one run: vout from h, and for each node the peak current
    of its triangle in every phase (peaks[node] is a list of two per period)."""
    idle, record = int(params["lecsa_idle"]), int(params["lecsa_record"])
    periods = idle + record
    level = np.zeros(periods)
    level[idle:] = params["lecsa_amp"] * np.asarray(h)[:record]
    time = np.append((np.arange(periods)[:, None] * PERIOD + GRID[None, :]).ravel(), periods * PERIOD)
    vectors = {"v(vout)": VCM + np.append(np.repeat(level, len(GRID)), level[-1]),
               "v(vcm)": np.full_like(time, VCM),
               "i(vsup)": np.full_like(time, -300e-6)}
    for node in post.NODES:
        current = np.zeros((periods, len(GRID)))
        phases = np.asarray(peaks.get(node, np.zeros((periods, 2))))
        current[:, 2] = phases[:, 0]
        current[:, 7] = phases[:, 1]
        vectors[post.probe(node)] = np.append(current.ravel(), 0.0)
    return time, vectors


def write_wrdata(path, time, vectors):
    names = list(vectors)
    header = "".join(f" {'time':<16}{name:<16}" for name in names)
    columns = np.column_stack([column for name in names for column in (time, vectors[name])])
    np.savetxt(path, columns, fmt="%.12e", header=header, comments="")


def impulse_peaks(params, charge_fc, node_on_vin):
    """Triangle peaks that put charge_fc into the impulse's phase 1 (vin nodes), or into one
    phase in the middle of the record (OTA nodes), on a floor of 0.2 fC a phase. A node with
    no charge does not move at all."""
    idle, record = int(params["lecsa_idle"]), int(params["lecsa_record"])
    peaks = np.full((idle + record, 2), 0.2e-15 / 50e-9 if charge_fc else 0.0)
    peaks[::2, 1] *= -1
    if node_on_vin:
        peaks[idle, 0] = charge_fc * 1e-15 / 50e-9
    else:
        peaks[idle + record // 2, 1] = -charge_fc * 1e-15 / 50e-9
    return peaks


def write_runs(folder, scale_floating=1.0, scale_every=1.0, charges=None, bare_charge=None):
    params = deck_params()
    (folder / "run.sp").write_text(DECK.read_text())
    h = design_impulse(int(params["lecsa_record"]))
    charges = charges or {node: 10.0 + k for k, node in enumerate(post.NODES)}
    every = {node: impulse_peaks(params, charges[node], node in post.FROM_VIN) for node in post.NODES}
    runs = {"bare": (h, {}),
            "floating": (scale_floating * h, {"l0": every["l0"]}),
            "every": (scale_every * h, every)}
    if bare_charge is not None:
        runs["bare"] = (h, {bare_charge: every[bare_charge]})
    for name, (response, peaks) in runs.items():
        write_wrdata(folder / f"{name}.dat", *waveforms(params, response, peaks))
    return charges


# PASSBAND SHIFT

def test_shift_reads_a_known_gain_step_both_ways():
    h = design_impulse(200)
    step = 10 ** (0.05 / 20)
    assert post.passband_shift(h, step * h, 1e6) == pytest.approx(0.05, abs=1e-9)
    assert post.passband_shift(step * h, h, 1e6) == pytest.approx(0.05, abs=1e-9)
    assert post.passband_shift(h, h / step, 1e6) == pytest.approx(0.05, abs=1e-9)
    assert post.passband_shift(h, 2 * h, 1e6) == pytest.approx(6.0206, abs=1e-3)


def test_shift_takes_the_worst_frequency():
    # a period of delay leaves the magnitude alone, a bent second sample does not
    h = design_impulse(200)
    assert post.passband_shift(h, np.concatenate([[0.0], h[:-1]]), 1e6) < 1e-6
    bent = h.copy()
    bent[1] += 0.002
    band = np.linspace(0, post.PASS_EDGE, 81)
    k = np.arange(200)
    low = np.abs(np.exp(-2j * np.pi * np.outer(band, k) / 1e6) @ h)
    high = np.abs(np.exp(-2j * np.pi * np.outer(band, k) / 1e6) @ bent)
    expected = np.max(np.abs(20 * np.log10(high / low)))
    assert post.passband_shift(h, bent, 1e6) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.01


# CHARGE

def test_known_pulse_gives_its_charge():
    # 2 uA for 100 ns in phase 1 of the second period: 200 fC there and nothing elsewhere
    time = np.array([0, 1.1, 1.1001, 1.2, 1.2001, 3.0]) * 1e-6
    current = np.array([0, 0, 2e-6, 2e-6, 0, 0])
    charges = post.phase_charges(time, current, PERIOD, 0.0, 6)
    assert charges[2] == pytest.approx(200e-15, rel=1e-6)
    assert np.abs(np.delete(charges, 2)).max() < 1e-20


def test_pulse_over_an_edge_is_split():
    time = np.array([0, 0.4, 0.6, 2.0]) * 1e-6
    current = np.array([0, 1e-6, 1e-6, 0])
    charges = post.phase_charges(time, current, PERIOD, 0.0, 4)
    total = np.trapezoid(current, time)
    assert charges.sum() == pytest.approx(total, rel=1e-9)
    assert charges[0] == pytest.approx(0.5 * 0.4e-6 * 1e-6 + 0.1e-6 * 1e-6, rel=1e-9)


def test_short_record_is_refused():
    time = np.linspace(0, 2e-6, 50)
    with pytest.raises(post.Refused):
        post.phase_charges(time, np.zeros_like(time), PERIOD, 0.0, 6)


def test_node_figures_follow_their_kind():
    params = deck_params()
    time, vectors = waveforms(params, design_impulse(60), {
        "l0": impulse_peaks(params, 60.0, True), "l23": impulse_peaks(params, 8.0, False)})
    charges = post.node_charges(time, vectors, params, ("l0", "l23"))
    assert charges["l0"] == pytest.approx(60.0, rel=1e-9)
    assert charges["l23"] == pytest.approx(8.0, rel=1e-9)


def test_charge_of_the_wrong_sign_reads_negative():
    params = deck_params()
    time, vectors = waveforms(params, design_impulse(60), {"l0": impulse_peaks(params, -60.0, True)})
    assert post.node_charges(time, vectors, params, ("l0",))["l0"] == pytest.approx(-60.0, rel=1e-9)


def test_least_charge_in_both_orders():
    assert post.least_charge({"a": 3.0, "b": 60.0}) == 3.0
    assert post.least_charge({"a": 60.0, "b": 3.0}) == 3.0
    assert post.least_charge({"a": 60.0, "b": -1.0, "c": 3.0}) == -1.0
    with pytest.raises(post.Refused):
        post.least_charge({})


# WHOLE POST

def test_measure_reads_every_figure(tmp_path):
    charges = write_runs(tmp_path, scale_floating=10 ** (0.01 / 20), scale_every=10 ** (-0.03 / 20))
    figures = post.measure(tmp_path)
    assert figures["floating_node_shift_db"] == pytest.approx(0.01, abs=1e-6)
    assert figures["passband_shift_db"] == pytest.approx(0.03, abs=1e-6)
    params = deck_params()
    h = design_impulse(int(params["lecsa_record"]))
    for run, scale in (("bare", 1.0), ("floating", 10 ** (0.01 / 20)), ("every", 10 ** (-0.03 / 20))):
        time, vectors = waveforms(params, scale * h, {})
        own, _ = response_post.analyse(time, *(vectors[name] for name in post.WAVES), params, DESIGN)
        assert figures[f"passband_error_{run}_db"] == pytest.approx(own["passband_error_db"], rel=1e-9)
    assert figures["passband_error_bare_db"] < 0.02
    assert figures["floating_charge_l0_fc"] == pytest.approx(charges["l0"], rel=1e-9)
    for node in post.NODES:
        assert figures[f"charge_{node}_fc"] == pytest.approx(charges[node], rel=1e-9)
    assert figures["least_charge_fc"] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("node", ["l0", "l32"])
def test_least_charge_finds_one_dead_node(tmp_path, node):
    charges = {name: 50.0 for name in post.NODES}
    charges[node] = 0.0
    write_runs(tmp_path, charges=charges)
    figures = post.measure(tmp_path)
    assert figures["least_charge_fc"] == pytest.approx(0.0, abs=1e-9)
    assert figures[f"charge_{node}_fc"] == pytest.approx(0.0, abs=1e-9)


def test_stray_in_the_bare_run_is_refused(tmp_path):
    write_runs(tmp_path, bare_charge="l12")
    with pytest.raises(post.Refused, match="l12"):
        post.measure(tmp_path)


def test_missing_run_is_refused(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "floating.dat").unlink()
    with pytest.raises(post.Refused, match="missing"):
        post.measure(tmp_path)


def test_garbled_run_is_refused(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "every.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.Refused):
        post.measure(tmp_path)


def test_run_without_header_or_probe_is_refused(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "every.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(post.Refused, match="header"):
        post.measure(tmp_path)
    path.write_text("\n".join([lines[0].replace("i(vstray_lda)", "i(vstray_ldb)")] + lines[1:]) + "\n")
    with pytest.raises(post.Refused, match="lda"):
        post.measure(tmp_path)


# DECK

def deck_strays():
    text = DECK.read_text()
    units = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^\.param unit_(int\d) = ([0-9.e+-]+)", text, re.M)}
    sources = dict(re.findall(r"^vstray_(\w+) (\S+) stray_\1 0$", text, re.M))
    shares = {node: (int(count), integrator) for node, count, integrator in re.findall(
        r"^cstray_(\w+) stray_\1 0 \{stray_every\*max\(stray_c0, stray_share\*(\d+)\*unit_(int\d)\)\}$",
        text, re.M)}
    return text, units, sources, shares


def test_deck_steps_every_bottom_plate_node_on_its_own_array():
    text, units, sources, shares = deck_strays()
    assert set(sources) == set(post.NODES) == set(ARRAYS)
    assert units == pytest.approx({name: value * 1e-12 for name, value in DESIGN["unit_pf"].items()})
    assert set(shares) == set(post.NODES) - {"l0"}
    for node, (count, integrator) in shares.items():
        assert (count, integrator) == (DESIGN["counts"][ARRAYS[node][0]], ARRAYS[node][1])
    assert re.search(r"^\.param stray_c0 = \{%d\*unit_int3\}" % DESIGN["counts"]["C0"], text, re.M)
    assert re.search(r"^\.param stray_share = 0\.15\b", text, re.M)


def test_deck_probes_the_nodes_by_their_names():
    _, _, sources, _ = deck_strays()
    assert sources["l0"] == "xdut.xint3.xnet_l0"
    for node, name in sources.items():
        integrator = ARRAYS[node][1]
        assert name in (f"xdut.x{integrator}.xnet_{node}", f"xdut.x{integrator}.xnet.{node}")


def test_deck_saves_and_writes_every_probe():
    text = DECK.read_text().replace("\n+", " ")
    wanted = set(post.WAVES) | {post.probe(node) for node in post.NODES}
    save = re.search(r"^\.save (.*)$", text, re.M).group(1).split()
    assert set(save) == wanted
    writes = re.findall(r"^wrdata (\w+)\.dat (.*)$", text, re.M)
    assert [name for name, _ in writes] == list(post.RUNS)
    for _, vectors in writes:
        assert set(vectors.split()) == wanted
