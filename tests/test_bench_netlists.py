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
