import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def switches():
    found = []
    for ota in (1, 2, 3):
        for line in (ROOT / "spice" / f"lecsa_int{ota}.sp").read_text().splitlines():
            fields = line.split()
            if len(fields) > 6 and fields[-1] == "lecsa_tg":
                found.append((ota, fields[0], fields[3]))
    return found


def test_every_switch_gate_is_tied():
    split = (ROOT / "benches" / "lecsa_split.inc").read_text()
    for ota, name, phase in switches():
        tie = "tie1" if phase.startswith("p1") else "tie2"
        assert re.search(rf"^rtie_{ota}_{name} xnet{ota}\.{name}\.g {tie} ", split, re.M), name


def test_every_conducting_switch_is_checked():
    for deck in ("stability.sp", "noise.sp"):
        text = (ROOT / "benches" / deck).read_text()
        blocks = text.split("* PHASE 2")
        for ota, name, phase in switches():
            block = blocks[0] if phase.startswith("p1") else blocks[1]
            assert f"@m.xnet{ota}.{name}.xmn." in block, (deck, name)
