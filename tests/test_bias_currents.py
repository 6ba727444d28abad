import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT_UA = 2.5     # one core mirror unit at tt


def design_currents():
    text = (ROOT / "spice" / "lecsa_bias_currents.inc").read_text()
    return {int(n): float(v) for n, v in re.findall(r"^\.param ib(\d)_design = ([\d.]+)u$", text, re.M)}


def test_design_currents_follow_the_output_units():
    bias = (ROOT / "spice" / "lecsa_bias.sp").read_text()
    currents = design_currents()
    assert sorted(currents) == [1, 2, 3]
    for output, current in currents.items():
        units = re.findall(rf"^xo{output}\w ib{output} vp vdd vdd ", bias, re.M)
        assert current == UNIT_UA * len(units)


def test_guarded_benches_read_the_one_file():
    for deck in ("ota_offset.sp", "startup.sp", "powerup.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include $ROOT/spice/lecsa_bias_currents.inc" in text, deck
        assert re.search(r"ib\d_design", text.split(".control", 1)[1]), deck
        assert not re.search(r"\b(2\.5e-6|7\.5e-6|> 2\.5|> 5\b)", text), deck
