import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import booster as bench
from test_bench_netlists import largest_load, load_at, unity_phase

CASES = Path(__file__).resolve().parent / "cases"
PRODUCT = bench.PRODUCT_CELL.read_text()
FREQ = np.logspace(3, 10, 281)


# SPLIT CELL
def test_split_renames_only_the_two_gates():
    split, ports = bench.split_cell(PRODUCT)
    assert ports == ["inp", "inn", "out", "ib", "vdd", "vss", "gbp", "gbp_gate", "gbn", "gbn_gate"]
    before = bench.cell_lines(PRODUCT)
    after = split.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [new.split()[0] for _, new in changed] == [".subckt", "xmcp2", "xmcn2", ".ends"]
    for old, new in changed[1:3]:
        assert new.split()[2] == old.split()[2] + "_gate"
        assert new.split()[:2] + new.split()[3:] == old.split()[:2] + old.split()[3:]


def test_split_of_a_continued_line_keeps_its_comment():
    split, ports = bench.split_cell((CASES / "booster_cell.sp").read_text())
    assert ports[-4:] == ["gbp", "gbp_gate", "gbn", "gbn_gate"]
    assert "xmcp2 out gbp_gate fold2 fold2 sky130_fd_pr__pfet_01v8 w=75 l=0.5 $ cascode, continued" in split
    assert "xmcn2 out gbn_gate sn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 $ nmos cascode" in split
    assert "xmbpm2 gbp bpd vss vss" in split and "xmbnm2 gbn bnd vdd vdd" in split
    assert "other" not in split


@pytest.mark.parametrize("change", [
    ("xmcp2 out gbp fold2", "xmcpx out gbp fold2"),
    ("xmcn2 out gbn sn2", "xmcn2 out vbnc sn2"),
    ("xmmr2 sn2", "xmcn2 sn2"),
    ("xmmr2 sn2 mir vss", "xmmr2 sn2 gbn_gate vss"),
    ("xmbpm2 gbp bpd", "xmbpm2 gbq bpd"),
    (".subckt lecsa_ota inp inn out ib vdd vss", ".subckt lecsa_ota inp inn out ib vdd vss gbp"),
    (".subckt lecsa_ota inp inn out ib vdd vss", ".subckt lecsa_ota inp inn out ib vdd vss params: k=1"),
    (".ends lecsa_ota", ""),
    (".subckt other a b", ".subckt lecsa_ota a b"),
])
def test_split_fails_loudly(change):
    text = (CASES / "booster_cell.sp").read_text()
    assert change[0] in text
    with pytest.raises(bench.Refused):
        bench.split_cell(text.replace(change[0], change[1], 1))


def test_split_must_stand_for_the_simulated_cell():
    netlist = "* The cells of bench booster\n" + PRODUCT + "\n.subckt lecsa_bias ib1 ib2 ib3 vdd vss\n.ends\n"
    bench.check_simulated_cell(netlist, PRODUCT)
    with pytest.raises(bench.Refused):
        bench.check_simulated_cell(netlist.replace("xmcp2 out gbp fold2", "xmcp2 out gbp fold1"), PRODUCT)
    with pytest.raises(bench.Refused):
        bench.check_simulated_cell("* The cells of bench booster\n", PRODUCT)


# DECK
def deck():
    _, ports = bench.split_cell(PRODUCT)
    return bench.booster_deck("header.spice", "cells.spice", ports), ports


def test_each_break_sits_between_booster_output_and_cascode_gate():
    text, ports = deck()
    split, _ = bench.split_cell(PRODUCT)
    # the booster side of each break is the net that the booster's output device drains into
    driven = {re.search(rf"^{device} (\S+) ", split, re.M).group(1) for device in ("xmbpm2", "xmbnm2")}
    assert driven == {"gbp", "gbn"}
    for ota in bench.LOADS:
        for state in bench.STATES:
            tag = bench.case_tag(ota, state)
            nodes = dict(zip(ports, re.search(rf"^x_{tag} (.*) {bench.SPLIT_CELL}$", text, re.M).group(1).split()))
            for booster, (_, net) in bench.BREAKS.items():
                source = re.search(rf"^vbreak_{booster}{tag} (\S+) (\S+) dc 0 ac 0$", text, re.M)
                assert source.groups() == (nodes[net], nodes[f"{net}_gate"])
                assert re.search(rf"^ibreak_{booster}{tag} 0 {nodes[net]} dc 0 ac 0$", text, re.M)
                assert f"wrdata loop_{booster}{tag}_v.dat i(vbreak_{booster}{tag}) v({nodes[net]})" in text


def test_cases_are_in_unity_feedback_or_held_and_steered():
    text, ports = deck()
    for ota in bench.LOADS:
        for state, drive in bench.STATES.items():
            tag = bench.case_tag(ota, state)
            nodes = dict(zip(ports, re.search(rf"^x_{tag} (.*) {bench.SPLIT_CELL}$", text, re.M).group(1).split()))
            if drive == 0:
                assert (nodes["inp"], nodes["inn"]) == ("cm", nodes["out"])
                assert f"lhold_{tag}" not in text
            else:
                assert f"vinp_{tag} {nodes['inp']} cm dc {drive / 2:g}" in text
                assert f"vinn_{tag} {nodes['inn']} cm dc {-drive / 2:g}" in text
                assert f"lhold_{tag} {nodes['out']} cm 1g" in text


def test_loads_match_design_file():
    phases = json.loads((bench.ROOT / "design" / "lecsa_design.json").read_text())["phases"]
    text, _ = deck()
    for state in bench.STATES:
        assert load_at(text, f"out_3{bench.TAGS[state]}") == pytest.approx(largest_load(phases, 3), rel=0.02)
        assert load_at(text, f"out_1{bench.TAGS[state]}") == pytest.approx(unity_phase(phases, 1), rel=0.02)


def test_every_case_has_its_own_bias_output():
    text, ports = deck()
    outputs = {}
    for match in re.finditer(r"^(xbias_\w+) (\S+) (\S+) (\S+) vdd 0 lecsa_bias$", text, re.M):
        for number in (1, 2, 3):
            outputs[match.group(number + 1)] = number
    pins = []
    for ota in bench.LOADS:
        for state in bench.STATES:
            tag = bench.case_tag(ota, state)
            output = re.search(rf"^vib_{tag} (\S+) ib_{tag} 0$", text, re.M).group(1)
            assert outputs[output] == ota
            pins.append(output)
    assert len(set(pins)) == len(pins)


def test_a_port_without_a_net_fails():
    with pytest.raises(bench.Refused):
        bench.ota_case(3, "standing", ["inp", "inn", "out", "ib", "vdd", "vss", "vsub"])


# OPERATING POINTS
def op_log():
    return (CASES / "booster_op.log").read_text()


def test_operating_points_of_a_good_run():
    bench.check_operating_points(bench.read_log_figures(op_log()))


@pytest.mark.parametrize("change", [
    ("op_ib_1f = 5.03006E-06", "op_ib_1f = 2.1E-06"),
    ("op_offset_3s = 8.7432E-05", "op_offset_3s = 0.0123"),
    ("op_offset_1s = 5.31343E-06", "op_offset_1s = -0.0123"),
    ("op_in2_3r = 6.65454E-08", "op_in2_3r = 4.1E-06"),
    # the pair steered the wrong way
    ("op_in1_1f = 1.28631E-08\nop_in2_1f = 2.76703E-05", "op_in1_1f = 2.76703E-05\nop_in2_1f = 1.28631E-08"),
    ("op_tail_1r = 2.7681E-05", "op_tail_1r = 0"),
    ("op_in1_3f = 6.59041E-08\n", ""),
    ("op_ib3_design = 1.5E-05\n", ""),
    ("op_gbn_3r = 0.6121\n", ""),
    ("op_offset_3r = 0", "op_offset_3r = nan"),
])
def test_operating_point_faults_void_the_run(change):
    assert change[0] in op_log()
    with pytest.raises(bench.Refused):
        bench.check_operating_points(bench.read_log_figures(op_log().replace(change[0], change[1])))


# LOOPS
def injections(dc_gain, f1, f2):
    """Double-injection readings of a transconductor loop with a known return ratio.

    The booster output (x) has conductance go and capacitance C to ground, the cascode gate (y)
    a capacitance Cy, and x takes a current -G v(y) with G = g0 / (1 + s/f2). The return ratio
    is then G / (Yx + Yy), a two-pole loop with dc_gain, f1 and f2.
    """
    s = 2j * np.pi * FREQ
    go = 1e-6
    total = go / (2 * np.pi * f1)
    yx, yy = go + 0.7 * total * s, 0.3 * total * s
    g = dc_gain * go / (1 + 1j * FREQ / f2)
    whole = yx + yy + g
    return -yy * yx / whole, (yy + g) / whole, yy / whole, 1 / whole


def expected_margin(dc_gain, f1, f2):
    def two_pole(f):
        return dc_gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    fc = brentq(lambda f: abs(two_pole(f)) - 1.0, f1, 1e10)
    return 180 - np.degrees(np.arctan(fc / f1)) - np.degrees(np.arctan(fc / f2)), fc


def write_wrdata(path, current, voltage):
    np.savetxt(path, np.column_stack([FREQ, current.real, current.imag, FREQ, voltage.real, voltage.imag]))


def write_loop(folder, booster, ota, state, f2, dc_gain=500.0, f1=20e3):
    a, b, c, d = injections(dc_gain, f1, f2)
    tag = f"{booster}{bench.case_tag(ota, state)}"
    write_wrdata(folder / f"loop_{tag}_v.dat", a, b)
    write_wrdata(folder / f"loop_{tag}_i.dat", c, d)


def loop_keys():
    return [(booster, ota, state) for ota in bench.LOADS for state in bench.STATES for booster in bench.BREAKS]


def write_loops(folder, second_poles):
    for key, f2 in zip(loop_keys(), second_poles):
        write_loop(folder, *key, f2)


def test_known_two_pole_loop_gives_its_margin(tmp_path):
    write_loops(tmp_path, [30e6] * 12)
    write_loop(tmp_path, "p", 1, "fall", 8e6)
    margins, open_loops = bench.loop_margins(tmp_path)
    assert open_loops == {}
    margin, fc = expected_margin(500.0, 20e3, 8e6)
    assert 40 < margin < 55
    assert margins["p", 1, "fall"][0] == pytest.approx(margin, abs=0.2)
    assert margins["p", 1, "fall"][1] == pytest.approx(fc, rel=0.01)
    assert margins["n", 3, "rise"][0] == pytest.approx(expected_margin(500.0, 20e3, 30e6)[0], abs=0.2)


def test_loop_gain_doubled_moves_the_margin():
    a, b, c, d = injections(1000.0, 20e3, 8e6)
    margin, _ = bench.phase_margin(FREQ, bench.tian_loop_gain(a, b, c, d))
    assert margin == pytest.approx(expected_margin(1000.0, 20e3, 8e6)[0], abs=0.2)
    assert abs(margin - expected_margin(500.0, 20e3, 8e6)[0]) > 5


def test_swapped_injection_readings_are_refused(tmp_path):
    a, b, c, d = injections(500.0, 20e3, 30e6)
    for current_v, voltage_v, current_i, voltage_i in ((-a, b, -c, d), (c, d, a, b)):
        write_loops(tmp_path, [30e6] * 12)
        write_wrdata(tmp_path / "loop_n3s_v.dat", current_v, voltage_v)
        write_wrdata(tmp_path / "loop_n3s_i.dat", current_i, voltage_i)
        with pytest.raises(bench.Refused):
            bench.loop_margins(tmp_path)


def test_least_margin_in_any_order(tmp_path):
    poles = [30e6, 12e6, 40e6, 9e6, 25e6, 50e6, 14e6, 20e6, 35e6, 45e6, 16e6, 60e6]
    for order in (poles, poles[::-1], poles[5:] + poles[:5]):
        write_loops(tmp_path, order)
        figures, place = bench.analyse(tmp_path, op_log())
        lowest = loop_keys()[int(np.argmin(order))]
        booster, ota, state = lowest
        assert figures["booster_pm_deg"] == pytest.approx(expected_margin(500.0, 20e3, 9e6)[0], abs=0.2)
        assert figures["booster_pm_deg"] == figures[f"booster_{booster}_pm{ota}_{state}_deg"]
        assert figures["booster_pm_deg"] == min(value for name, value in figures.items() if name.endswith("_deg"))
        assert f"of OTA {ota}, {state}," in place and bench.BOOSTER_NAMES[booster] in place


def test_slewing_loop_with_its_booster_on_a_rail_is_kept_apart(tmp_path):
    write_loops(tmp_path, [30e6] * 12)
    write_loop(tmp_path, "p", 1, "fall", 30e6, dc_gain=0.1)
    write_loop(tmp_path, "n", 3, "rise", 8e6)
    peak = 0.1 / abs((1 + 1j * 1e3 / 20e3) * (1 + 1j * 1e3 / 30e6))     # at the lowest frequency
    margins, open_loops = bench.loop_margins(tmp_path)
    assert open_loops == {("p", 1, "fall"): pytest.approx(peak, rel=1e-6)}
    assert ("p", 1, "fall") not in margins and len(margins) == 11
    figures, place = bench.analyse(tmp_path, op_log())
    assert figures["booster_p_peak1_fall"] == pytest.approx(peak, rel=1e-6)
    assert "booster_p_pm1_fall_deg" not in figures
    assert figures["booster_pm_deg"] == pytest.approx(expected_margin(500.0, 20e3, 8e6)[0], abs=0.2)
    assert place.splitlines()[1] == ("open booster loop: PMOS-cascode booster of OTA 1, fall, "
                                     "gain at most 0.0999, gbp at 1.530 V")


def test_standing_loop_without_gain_is_refused(tmp_path):
    write_loops(tmp_path, [30e6] * 12)
    write_loop(tmp_path, "n", 1, "standing", 30e6, dc_gain=0.1)
    with pytest.raises(bench.Refused, match="NMOS-cascode booster of OTA 1 standing"):
        bench.loop_margins(tmp_path)


def test_slewing_loop_near_unity_without_crossing_is_refused(tmp_path):
    write_loops(tmp_path, [30e6] * 12)
    write_loop(tmp_path, "n", 1, "rise", 30e6, dc_gain=0.8)
    with pytest.raises(bench.Refused, match="NMOS-cascode booster of OTA 1 rise"):
        bench.loop_margins(tmp_path)


def test_missing_or_garbled_loop_files_are_refused(tmp_path):
    with pytest.raises(bench.Refused):
        bench.loop_margins(tmp_path)
    write_loops(tmp_path, [30e6] * 12)
    (tmp_path / "loop_p3r_i.dat").unlink()
    with pytest.raises(bench.Refused):
        bench.loop_margins(tmp_path)
    write_loops(tmp_path, [30e6] * 12)
    lines = (tmp_path / "loop_n1s_v.dat").read_text().splitlines()
    (tmp_path / "loop_n1s_v.dat").write_text("\n".join(lines[:100] + [lines[100].replace(" ", " nan ", 1)] + lines[101:]))
    with pytest.raises(bench.Refused):
        bench.loop_margins(tmp_path)
    write_loops(tmp_path, [30e6] * 12)
    (tmp_path / "loop_n1s_v.dat").write_text("\n".join(lines[:200]))
    with pytest.raises(bench.Refused, match="differ in frequency"):
        bench.loop_margins(tmp_path)


def test_command_without_its_files_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main() == 2
    out = capsys.readouterr().out
    assert "booster refused" in out and "=" not in out


def test_work_dir_is_absolute_and_made(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "runs/booster")
    folder = bench.work_dir()
    assert folder == tmp_path / "runs" / "booster"
    assert folder.is_absolute() and folder.is_dir()
