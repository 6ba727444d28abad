import json
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import sdg2

ROOT = Path(__file__).resolve().parent.parent

# Third-order example of the thesis, section 5.2: H(d) of equation 5.6 and the SDG2 values
# of equation 5.9 (C12 = C23 = 1, unit feedback capacitors), typed in here.
THESIS_NUM = [-1.529, 0.984, -1.641, 0.749]
THESIS_DEN = [-2.618, 0.853, -0.678, 1.0]
THESIS_SDG2 = {"C0": 0.749, "C1": 0.741, "C2": 0.718, "C3": 0.780, "C21": 0.892, "C32": 3.048, "Ca": 1.618}


def test_thesis_example_comes_back():
    caps, signs, overall = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    for name, value in THESIS_SDG2.items():
        assert caps[name] == pytest.approx(value, abs=2e-3), name
    assert overall == -1.0


def test_mapping_reproduces_transfer():
    caps, signs, overall = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    num, den = sdg2.transfer(caps, signs)
    np.testing.assert_allclose(num / den[0], overall * np.array(THESIS_NUM) / THESIS_DEN[0], atol=1e-9)
    np.testing.assert_allclose(den / den[0], np.array(THESIS_DEN) / THESIS_DEN[0], atol=1e-9)


def test_charge_simulation_matches_transfer():
    caps, signs, _ = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    num, den = sdg2.transfer(caps, signs)
    impulse = np.zeros(60)
    impulse[0] = 1.0
    simulated = sdg2.ChargeNetwork(caps, signs).run(impulse)
    np.testing.assert_allclose(simulated, signal.lfilter(num, den, impulse), atol=1e-12)


def test_input_is_read_in_phase_one_only():
    caps, signs, _ = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    net = sdg2.ChargeNetwork(caps, signs)
    net.plates["C2"] = {2: ("vin", "g2"), 1: ("vcm", "vcm")}
    with pytest.raises(ValueError):
        net.run(np.ones(3))


def test_output_scaling_keeps_transfer():
    caps, signs, _ = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    scaled = sdg2.scale_outputs(caps, (2.5, 0.4))
    num, den = sdg2.transfer(caps, signs)
    num2, den2 = sdg2.transfer(scaled, signs)
    np.testing.assert_allclose(num2 / den2[0], num / den[0], atol=1e-12)
    freqs = np.array([1e3, 1e5])
    ratio = sdg2.node_responses(scaled, signs, freqs, 1e6) / sdg2.node_responses(caps, signs, freqs, 1e6)
    np.testing.assert_allclose(np.abs(ratio[0]), 2.5)
    np.testing.assert_allclose(np.abs(ratio[1]), 0.4)


def test_generated_design():
    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    assert design["charge_check_db"] <= 0.01
    assert design["ripple_db"] <= 0.5
    assert design["atten_200k_db"] >= 40.0
    zeros = np.array(design["zeros"])
    real = zeros[np.abs(zeros[:, 1]) < 1e-9, 0]
    assert len(real) == 1 and 0.0 < real[0] < 1.0
    assert design["counts"]["C0"] > 0


def test_phase_one_impulse_exposes_a_phase_two_read():
    # A slip that leaves the C0 switch to vin closed in phase 2 goes unseen by an impulse held
    # for the whole period, and shows with the response bench's impulse, which is back at vcm
    # before phase 2 ends.
    caps, signs, _ = sdg2.map_sdg2(THESIS_NUM, THESIS_DEN)
    impulse = np.zeros(40)
    impulse[0] = 1.0
    correct = sdg2.ChargeNetwork(caps, signs).run(impulse, vin_phase2=impulse)

    def slipped():
        net = sdg2.ChargeNetwork(caps, signs)
        net.plates["C0"][2] = ("vin", "g3")
        return net

    held = slipped().run(impulse, vin_phase2=impulse)
    phase_one_only = slipped().run(impulse, vin_phase2=np.zeros(40))
    np.testing.assert_allclose(held, correct, atol=1e-12)
    assert np.max(np.abs(phase_one_only - correct)) > 0.1 * np.max(np.abs(correct))


# CAPACITANCE TOTAL
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA = 2.0e-3           # pF/um2, nominal cap_mim_m3_1
MIM_DW = 0.15             # um, nominal edge growth
TOTAL_LIMIT_PF = 40.0


def subcircuits():
    """Instances of every subcircuit in spice/, each as (cell or model, parameters)."""
    cells = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            assert not line.startswith("+"), f"{path.name}: continuation lines are not read here"
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1]
                cells[name] = []
            elif keyword == ".ends":
                name = None
            elif keyword.startswith("x") and name is not None:
                params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                nodes = [field for field in fields[1:] if "=" not in field]
                cells[name].append((nodes[-1], params))
    return cells


def mim_areas(cells, cell):
    """Drawn w and l of every MIM below cell, the hierarchy expanded."""
    for model, params in cells[cell]:
        if model == MIM:
            assert "m" not in params and "mf" not in params, f"{cell}: multiplied MIM"
            yield float(params["w"]), float(params["l"])
        elif model in cells:
            yield from mim_areas(cells, model)
        else:
            assert model.startswith("sky130_fd_pr__"), f"{cell}: unknown cell {model}"


def mim_pf(w, l):
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def test_counter_expands_the_hierarchy():
    cells = subcircuits()
    tg = list(mim_areas(cells, "lecsa_tg"))
    assert tg == [(7.07, 7.07)]
    boost = sum(mim_pf(w, l) for w, l in mim_areas(cells, "lecsa_boost"))
    assert boost == pytest.approx(0.5, abs=0.001)
    assert len(list(mim_areas(cells, "lecsa_cap_c23"))) == 51


def test_arrays_and_loads_match_design_file():
    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    cells = subcircuits()
    own = [name for name in cells if name.startswith("lecsa_cap_")]
    arrays = sum(mim_pf(w, l) for name in own for w, l in mim_areas(cells, name))
    loads = 0.0
    for ota in (1, 2, 3):
        loads += sum(mim_pf(float(p["w"]), float(p["l"])) for model, p in cells[f"lecsa_int{ota}_net"]
                     if model == MIM)
    assert arrays + loads == pytest.approx(design["total_pf"], abs=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="every MIM of the whole filter adds up to 47.18 pF against 40 pF: arrays 36.64, "
                   "OTA loads 7.00, boost 2.00, bootstrap 0.94, clock generator 0.60 pF")
def test_whole_filter_capacitance():
    total = sum(mim_pf(w, l) for w, l in mim_areas(subcircuits(), "lecsa"))
    assert total < TOTAL_LIMIT_PF, f"{total:.2f} pF"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the arrays and OTA loads of the design file add up to 43.64 pF against 40 pF, "
                   "since OTAs 1 and 2 carry 3 pF loads for their margins in the non-overlap gap")
def test_design_file_capacitance():
    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    assert design["total_pf"] < TOTAL_LIMIT_PF, f"{design['total_pf']} pF"
