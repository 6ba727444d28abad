import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def switches():
    found = []
    for ota in (1, 2, 3):
        for line in (ROOT / "spice" / f"lecsa_int{ota}.sp").read_text().splitlines():
            fields = line.split()
            if len(fields) > 6 and fields[-1] in ("lecsa_tg", "lecsa_tgc"):
                found.append((ota, fields[0], fields[3], fields[-1]))
    return found


def test_every_switch_gate_is_tied():
    split = (ROOT / "benches" / "lecsa_split.inc").read_text()
    for ota, name, phase, cell in switches():
        tie = "tie1" if phase.startswith("p1") else "tie2"
        if cell == "lecsa_tg":
            assert re.search(rf"^rtie_{ota}_{name} xnet{ota}\.{name}\.g {tie} ", split, re.M), name
        else:
            assert re.search(rf"^rtie_{phase} {phase} {tie} ", split, re.M), name


def test_every_conducting_switch_is_checked():
    for deck in ("stability.sp", "noise.sp"):
        text = (ROOT / "benches" / deck).read_text()
        blocks = text.split("* PHASE 2")
        for ota, name, phase, cell in switches():
            block = blocks[0] if phase.startswith("p1") else blocks[1]
            assert f"@m.xnet{ota}.{name}.xmn." in block, (deck, name)


def test_every_switch_is_checked_open_in_the_gap():
    gap = (ROOT / "benches" / "stability.sp").read_text().split("* GAP, EVERY SWITCH OPEN")
    assert len(gap) == 2
    for ota, name, phase, cell in switches():
        assert f"@m.xnet{ota}.{name}.xmn." in gap[1], name


def test_output_loads_match_design_file():
    import json

    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    for ota in (1, 2, 3):
        text = (ROOT / "spice" / f"lecsa_int{ota}.sp").read_text()
        match = re.search(r"^xcl\d vss v\d sky130_fd_pr__cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", text, re.M)
        pf = 0.0 if match is None else 2e-3 * (float(match.group(1)) + 0.15) * (float(match.group(2)) + 0.15)
        assert pf == __import__("pytest").approx(design["output_load_pf"][f"ota{ota}"], abs=0.01)


# OTA BENCH LOADS
def mim_pf(w, l):
    return 2e-3 * (w + 0.15) * (l + 0.15)


def cap_between(deck, one, other):
    """Total cap_mim_m3_1 capacitance in pF between two nodes of a deck."""
    total = 0.0
    for line in deck.splitlines():
        match = re.match(r"^x\w+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", line)
        if match and {match.group(1), match.group(2)} == {one, other}:
            total += mim_pf(float(match.group(3)), float(match.group(4)))
    if total == 0.0:
        raise ValueError(f"no capacitor between {one} and {other}")
    return total


def load_at(deck, node):
    """Total cap_mim_m3_1 capacitance in pF from node to ground in a deck."""
    return cap_between(deck, "0", node)


def worst_phase(phases, otas):
    """Phase with the least feedback factor over load, which must also hold the largest load."""
    names = [f"ota{ota}_phase{number}" for ota in otas for number in (1, 2)]
    narrowest = min(names, key=lambda name: phases[name]["feedback_factor"] / phases[name]["load_pf"])
    heaviest = max(names, key=lambda name: phases[name]["load_pf"])
    assert narrowest == heaviest, (narrowest, heaviest)
    return phases[narrowest]["load_pf"]


def unity_phase(phases, ota):
    """Load of the one phase in which the OTA runs in unity feedback, as the OTA 1 case does."""
    names = [f"ota{ota}_phase{number}" for number in (1, 2)
             if phases[f"ota{ota}_phase{number}"]["feedback_factor"] == 1.0]
    assert len(names) == 1, names
    return phases[names[0]]["load_pf"]


def largest_load(phases, ota):
    return max(phases[f"ota{ota}_phase{number}"]["load_pf"] for number in (1, 2))


def test_ota_bench_loads_match_design_file():
    import json

    import pytest

    phases = json.loads((ROOT / "design" / "lecsa_design.json").read_text())["phases"]
    wide, single = worst_phase(phases, (2, 3)), unity_phase(phases, 1)
    cases = {"ota.sp": {"out_a": wide, "out_b": single, "out_c": wide,
                        "out_g2": largest_load(phases, 2), "out_g3": largest_load(phases, 3)},
             "ota_offset.sp": {"out_a": wide, "out_b": single}}
    for name, nodes in cases.items():
        deck = (ROOT / "benches" / name).read_text()
        for node, pf in nodes.items():
            assert load_at(deck, node) == pytest.approx(pf, rel=0.02), (name, node)


def test_ota_benches_use_the_bias_block():
    for name in ("ota.sp", "ota_offset.sp"):
        deck = (ROOT / "benches" / name).read_text().split(".control")[0]
        assert re.search(r"^xbias ib1 ib2 ib3 vdd 0 lecsa_bias$", deck, re.M), name
        assert not re.search(r"^i\w* ", deck, re.M), name


STEP_CASES = {1: 1, 2: 2, 3: 1}   # charging phase of each OTA


def test_ota_step_cases_match_design_file():
    import json

    import pytest

    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    deck = (ROOT / "benches" / "ota.sp").read_text()
    for ota, number in STEP_CASES.items():
        phase = design["phases"][f"ota{ota}_phase{number}"]
        beta, ground = phase["feedback_factor"], phase["ground_pf"]
        feedback = beta * ground
        driven = (1 - beta) * ground
        extra = phase["load_pf"] - feedback * (1 - beta)
        inn, out, src = f"inn_s{ota}", f"out_s{ota}", f"src{ota}"
        assert cap_between(deck, inn, out) == pytest.approx(feedback, rel=0.01), ota
        assert cap_between(deck, inn, src) == pytest.approx(driven, rel=0.01), ota
        assert load_at(deck, out) == pytest.approx(extra, rel=0.01), ota
        drop = re.search(rf"^vdrive{ota} drive{ota} 0 pulse\(\{{vcm\}} \{{vcm - ([\d.]+)\}} ", deck, re.M)
        assert drop, ota
        expected = design["step_v"][f"ota{ota}"] * feedback / driven
        assert float(drop.group(1)) == pytest.approx(expected, rel=0.01), ota
        assert re.search(rf"^xs{ota} cm {inn} {out} ib_s{ota} vdd 0 lecsa_ota$", deck, re.M), ota


def test_step_sizes_follow_the_node_peaks():
    import json

    import pytest

    design = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
    peaks, steps = design["node_peak_v"], design["step_v"]
    largest = max(peaks.values())
    for ota in ("ota1", "ota2", "ota3"):
        assert 0.2 < peaks[ota] < 0.35, ota
        assert steps[ota] == pytest.approx(0.35 * peaks[ota] / largest, abs=2e-4), ota
    assert max(steps.values()) == 0.35


def test_every_ota_has_its_own_bias_output():
    deck = (ROOT / "benches" / "ota.sp").read_text().split(".control")[0]
    output_of = {}
    for match in re.finditer(r"^(x\w+) (\S+) (\S+) (\S+) vdd 0 lecsa_bias$", deck, re.M):
        for number in (1, 2, 3):
            output_of[match.group(number + 1)] = (match.group(1), number)
    for match in re.finditer(r"^v\w+ (\S+) (\S+) 0$", deck, re.M):
        if match.group(1) in output_of:
            output_of[match.group(2)] = output_of[match.group(1)]
    pins = {match.group(1): match.group(2)
            for match in re.finditer(r"^(x\w+) \S+ \S+ \S+ (\S+) vdd 0 lecsa_ota$", deck, re.M)}
    expected = {"xa": 2, "xb": 1, "xc": 3, "xg2": 2, "xg3": 3, "xs1": 1, "xs2": 2, "xs3": 3}
    assert sorted(pins) == sorted(expected)
    outputs = [output_of.get(pin) for pin in pins.values()]
    assert None not in outputs and len(set(outputs)) == len(outputs)
    for name, pin in pins.items():
        assert output_of[pin][1] == expected[name], name


def test_load_reader_refuses_a_missing_load():
    import pytest

    with pytest.raises(ValueError):
        load_at("xla1 0 out_z sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n", "out_a")
