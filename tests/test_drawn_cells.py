import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
DRAWN = ("lecsa_ota", "lecsa_tg", "lecsa_tgc", "lecsa_int3", "lecsa_int3_net")
TOP_PLATES = {1: {"g1", "r1"}, 2: {"g2", "r2"}, 3: {"g3", "r3"}}


def subcircuits():
    cells = {}
    for path in SPICE.glob("*.sp"):
        name = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                name = fields[1]
                cells[name] = [fields[2:]]
            elif fields[0].lower() == ".ends":
                name = None
            elif name is not None:
                cells[name].append(fields)
    return cells


def plain_capacitors(lines):
    return [fields[0] for fields in lines[1:] if fields[0].lower().startswith("c")]


def arrays_of(cells, integrator):
    found = []
    for fields in cells[f"lecsa_int{integrator}_net"][1:]:
        if fields[-1].startswith("lecsa_cap_"):
            found.append((fields[0], fields[1], fields[-1]))
    return found


def test_drawn_cells_hold_no_plain_capacitor():
    cells = subcircuits()
    drawn = list(DRAWN) + [cell for _, _, cell in arrays_of(cells, 3)]
    for name in drawn:
        assert plain_capacitors(cells[name]) == [], name


def test_schematic_arrays_keep_their_estimate():
    cells = subcircuits()
    for integrator in (1, 2):
        for _, _, cell in arrays_of(cells, integrator):
            assert plain_capacitors(cells[cell]) == ["cbottom"], cell


def test_array_top_plates_face_the_virtual_ground():
    cells = subcircuits()
    for integrator, tops in TOP_PLATES.items():
        for instance, top, _ in arrays_of(cells, integrator):
            assert top in tops, instance


def test_units_are_written_top_plate_first():
    cells = subcircuits()
    for name, lines in cells.items():
        for fields in lines[1:]:
            if fields[0].startswith("xu") and "sky130_fd_pr__cap_mim_m3_1" in fields:
                assert fields[1:3] == ["top", "bot"], (name, fields[0])
    for name in ("lecsa_tg", "lecsa_boost"):
        bootstrap = next(fields for fields in cells[name][1:] if fields[0] == "xcb")
        assert bootstrap[1:3] == ["top", "bot"], name


def test_split_benches_carry_the_drawn_estimates_once():
    split = (ROOT / "benches" / "lecsa_split.inc").read_text()
    for ota in (1, 2, 3):
        for node in ("fold1", "fold2", "mir", "tail"):
            assert len(re.findall(rf"^c\w+ xota{ota}\.{node} 0 ", split, re.M)) == 1, (ota, node)
    for node in ("l0", "l3", "l23", "lda"):
        assert len(re.findall(rf"^cbottom_\w+ xnet3\.{node} 0 ", split, re.M)) == 1, node
