#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from lecsa_post import Refused, read_log_figures, report, work_dir  # noqa: E402
from model_bench import run_ngspice  # noqa: E402
from stability_post import phase_margin, read_complex, tian_loop_gain  # noqa: E402

PRODUCT_CELL = ROOT / "spice" / "lecsa_ota.sp"
BIAS_CURRENTS = ROOT / "spice" / "lecsa_bias_currents.inc"
CELL = "lecsa_ota"
SPLIT_CELL = "lecsa_ota_booster_break"
SPLIT_FILE = "lecsa_ota_booster_break.sp"

BREAKS = {"p": ("xmcp2", "gbp"), "n": ("xmcn2", "gbn")}   # booster: the cascode it drives, its output net
BOOSTER_NAMES = {"p": "PMOS-cascode booster", "n": "NMOS-cascode booster"}

# OTA 3 on ib3 and OTA 1 on ib1, each into its phase load of cap_mim_m3_1 units as in ota.sp
LOADS = {3: (4, 32.89), 1: (2, 34.62)}
STATES = {"standing": 0.0, "rise": 0.3, "fall": -0.3}    # differential input in V
TAGS = {"standing": "s", "rise": "r", "fall": "f"}

POINT_TOLERANCE_V = 0.01   # a standing output this far from vcm voids the run
STEERED_SHARE = 0.02       # most current the starved input device may keep, over the tail's
OPEN_LOOP_GAIN = 0.5       # a slewing loop that never exceeds this gain has its booster on a rail
SWEEP = "dec 40 1k 10g"


# SPLIT CELL
def cell_lines(text):
    """Lines of the OTA subcircuit, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}(\s|$)", line.strip(), re.I)]
    if len(starts) != 1:
        raise Refused(f"{len(starts)} definitions of {CELL}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end].strip(), re.I):
            return lines[starts[0]:end + 1]
        if re.match(r"\.subckt\b", lines[end].strip(), re.I):
            break
    raise Refused(f"{CELL} has no .ends of its own")


def split_device(line):
    """Words of a device line and its trailing comment."""
    body, mark, comment = line.partition(" $ ")
    return body.split(), mark + comment


def split_cell(text):
    """The OTA with each boosted cascode's gate on a net of its own, both sides of each break as ports."""
    lines = cell_lines(text)
    header = lines[0].split()
    ports = header[2:]
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise Refused(f"{CELL} takes parameters, which the split does not carry")
    added = []
    for cascode, net in BREAKS.values():
        gate = f"{net}_gate"
        places = [k for k, line in enumerate(lines) if split_device(line)[0][:1] == [cascode]]
        if len(places) != 1:
            raise Refused(f"{len(places)} lines for {cascode} in {PRODUCT_CELL.name}")
        words, comment = split_device(lines[places[0]])
        if len(words) < 6 or words[2] != net:
            raise Refused(f"{cascode} has its gate on {words[2] if len(words) > 2 else 'nothing'}, not {net}")
        if net in ports or gate in ports:
            raise Refused(f"{net} is already a port of {CELL}")
        others = [line for k, line in enumerate(lines) if k != places[0]]
        if any(gate in split_device(line)[0] for line in others):
            raise Refused(f"{CELL} already has a net {gate}")
        if not any(net in split_device(line)[0] for line in others[1:]):
            raise Refused(f"nothing but {cascode} is on {net}")
        words[2] = gate
        lines[places[0]] = " ".join(words) + comment
        added += [net, gate]
    lines[0] = " ".join([".subckt", SPLIT_CELL] + ports + added)
    lines[-1] = f".ends {SPLIT_CELL}"
    return "\n".join(lines) + "\n", ports + added


def check_simulated_cell(netlist_text, product_text):
    """The split stands for the cell only while the corner's netlist holds the product's own."""
    def devices(text):
        return [" ".join(split_device(line)[0]).lower() for line in cell_lines(text)
                if line.strip() and not line.lstrip().startswith("*")]
    if devices(netlist_text) != devices(product_text):
        raise Refused(f"the netlist's {CELL} is not {PRODUCT_CELL.name}, from which the split is made")


# DECK
def case_tag(ota, state):
    return f"{ota}{TAGS[state]}"


def ota_case(ota, state, ports):
    """One OTA on its own bias output, its loads and the injection sources of both breaks."""
    tag = case_tag(ota, state)
    drive = STATES[state]
    nets = {"ib": f"ib_{tag}", "vdd": "vdd", "vss": "0", "out": f"out_{tag}"}
    lines = [f"vib_{tag} ib{ota}_{TAGS[state]} ib_{tag} 0"]
    if drive == 0:
        nets |= {"inp": "cm", "inn": f"out_{tag}"}
    else:
        nets |= {"inp": f"inp_{tag}", "inn": f"inn_{tag}"}
        lines += [f"vinp_{tag} inp_{tag} cm dc {drive / 2:g}",
                  f"vinn_{tag} inn_{tag} cm dc {-drive / 2:g}",
                  f"lhold_{tag} out_{tag} cm 1g"]
    for booster, (_, net) in BREAKS.items():
        nets |= {net: f"{net}_{tag}", f"{net}_gate": f"{net}_gate_{tag}"}
        lines += [f"vbreak_{booster}{tag} {net}_{tag} {net}_gate_{tag} dc 0 ac 0",
                  f"ibreak_{booster}{tag} 0 {net}_{tag} dc 0 ac 0"]
    if missing := [port for port in ports if port not in nets]:
        raise Refused(f"the bench has no net for the port {missing[0]} of {CELL}")
    lines.append(f"x_{tag} " + " ".join(nets[port] for port in ports) + f" {SPLIT_CELL}")
    units, side = LOADS[ota]
    lines += [f"xload_{tag}_{n} 0 out_{tag} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" for n in range(units)]
    return lines


def operating_point_lines(ota, state):
    tag = case_tag(ota, state)
    device = f"@m.x_{tag}.{{}}.msky130_fd_pr__nfet_01v8[id]"
    return [f"let ib_{tag} = i(vib_{tag})",
            f"let offset_{tag} = v(out_{tag}) - v(cm)",
            f"let tail_{tag} = {device.format('xmtail')}",
            f"let in1_{tag} = {device.format('xmin1')}",
            f"let in2_{tag} = {device.format('xmin2')}",
            *(f"let {net}_{tag} = v({net}_{tag})" for _, net in BREAKS.values()),
            *(f'echo "op_{name}_{tag} = $&{name}_{tag}"'
              for name in ("ib", "offset", "tail", "in1", "in2", *(net for _, net in BREAKS.values())))]


def injection_lines(ota, state):
    tag = case_tag(ota, state)
    lines = []
    for booster, (_, net) in BREAKS.items():
        probe = f"i(vbreak_{booster}{tag}) v({net}_{tag})"
        for source, kind in ((f"vbreak_{booster}{tag}", "v"), (f"ibreak_{booster}{tag}", "i")):
            lines += [f"alter {source} acmag = 1",
                      f"ac {SWEEP}",
                      f"wrdata loop_{booster}{tag}_{kind}.dat {probe}",
                      f"alter {source} acmag = 0"]
    return lines


def booster_deck(header, netlist, ports):
    lines = ["LECSA booster loops at the standing and the slewing current",
             f".include {header}", f".include {netlist}", f".include {SPLIT_FILE}",
             f".include {BIAS_CURRENTS}",
             "vdd vdd 0 {vdd}", "vcm cm 0 {vcm}"]

    # one copy of the bias block for each state, its unused output into a resistor
    for state, letter in TAGS.items():
        lines += [f"xbias_{letter} ib1_{letter} ib2_{letter} ib3_{letter} vdd 0 lecsa_bias",
                  f"ridle_{letter} ib2_{letter} 0 50k"]
    for ota in LOADS:
        for state in STATES:
            lines += ota_case(ota, state, ports)

    control = [".control", "set num_threads=1", "op",
               'echo "op_ib1_design = $&ib1_design"', 'echo "op_ib3_design = $&ib3_design"']
    for ota in LOADS:
        for state in STATES:
            control += operating_point_lines(ota, state)
    for ota in LOADS:
        for state in STATES:
            control += injection_lines(ota, state)
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# OPERATING POINTS
def check_operating_points(log):
    """Void the run unless every bias output runs, every standing output sits at vcm and every
    slewing input pair is steered, the pair's starved side being the one that the sign gives."""
    for ota in LOADS:
        design = log.get(f"op_ib{ota}_design")
        if design is None or not design > 0:
            raise Refused(f"no design current for ib{ota}")
        for state, drive in STATES.items():
            tag = case_tag(ota, state)
            names = ("ib", "offset", "tail", "in1", "in2")
            missing = [name for name in names + tuple(net for _, net in BREAKS.values())
                       if f"op_{name}_{tag}" not in log]
            if missing:
                raise Refused(f"no operating point op_{missing[0]}_{tag}")
            ib, offset, tail, in1, in2 = (log[f"op_{name}_{tag}"] for name in names)
            if not ib >= 0.5 * design:
                raise Refused(f"ib{ota} of the {state} case carries {ib * 1e6:.3g} uA against {design * 1e6:.3g} uA")
            if not tail > 0:
                raise Refused(f"OTA {ota} {state} has no tail current")
            if drive == 0:
                if not abs(offset) <= POINT_TOLERANCE_V:
                    raise Refused(f"OTA {ota} standing output at {offset * 1000:+.1f} mV from vcm")
                continue
            starved = in2 if drive > 0 else in1
            if not starved <= STEERED_SHARE * tail:
                raise Refused(f"OTA {ota} {state}: the starved input device keeps {starved / tail:.1%} of the tail")


# LOOPS
def loop_margins(folder):
    """Phase margin and crossover of each booster in each case, and the peak gain of each open loop.

    A booster whose cascode the slewing pair starves drives its output to a rail, and its loop
    then has no crossover. Such a loop is kept apart only while its gain stays under
    OPEN_LOOP_GAIN, and a standing loop must always cross.
    """
    margins, open_loops = {}, {}
    for ota in LOADS:
        for state in STATES:
            tag = case_tag(ota, state)
            for booster in BREAKS:
                freq, a, b = read_complex(Path(folder) / f"loop_{booster}{tag}_v.dat")
                freq_i, c, d = read_complex(Path(folder) / f"loop_{booster}{tag}_i.dat")
                if len(freq) != len(freq_i) or np.any(freq != freq_i):
                    raise Refused(f"injection runs of loop_{booster}{tag} differ in frequency")
                loop = tian_loop_gain(a, b, c, d)
                peak = float(np.max(np.abs(loop)))
                if STATES[state] != 0 and peak < OPEN_LOOP_GAIN:
                    open_loops[booster, ota, state] = peak
                    continue
                try:
                    margins[booster, ota, state] = phase_margin(freq, loop)
                except Refused as error:
                    raise Refused(f"{BOOSTER_NAMES[booster]} of OTA {ota} {state}: {error}") from None
    return margins, open_loops


def least_margin(margins):
    if not margins:
        raise Refused("no booster loop")
    return min(margins.items(), key=lambda item: item[1][0])


def analyse(folder, log_text):
    log = read_log_figures(log_text)
    check_operating_points(log)
    margins, open_loops = loop_margins(folder)
    figures = {}
    for (booster, ota, state), (margin, crossover) in margins.items():
        figures[f"booster_{booster}_pm{ota}_{state}_deg"] = margin
        figures[f"booster_{booster}_fc{ota}_{state}_mhz"] = crossover / 1e6
    notes = []
    for (booster, ota, state), peak in open_loops.items():
        figures[f"booster_{booster}_peak{ota}_{state}"] = peak
        net = BREAKS[booster][1]
        level = log.get(f"op_{net}_{case_tag(ota, state)}")
        if level is None:
            raise Refused(f"no operating point op_{net}_{case_tag(ota, state)}")
        notes.append(f"open booster loop: {BOOSTER_NAMES[booster]} of OTA {ota}, {state}, "
                     f"gain at most {peak:.3g}, {net} at {level:.3f} V")
    (booster, ota, state), (margin, crossover) = least_margin(margins)
    figures["booster_pm_deg"] = margin
    place = f"least booster margin: {BOOSTER_NAMES[booster]} of OTA {ota}, {state}, crossover {crossover / 1e6:.4g} MHz"
    return figures, "\n".join([place, *notes])


def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise Refused("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    product = PRODUCT_CELL.read_text()
    check_simulated_cell(Path(netlist).read_text(errors="replace"), product)
    split, ports = split_cell(product)
    (folder / SPLIT_FILE).write_text(split)
    log = run_ngspice(folder, "booster_loops.sp", booster_deck(header, netlist, ports))
    return analyse(folder, log)


def main():
    return report("booster", lambda: measure(work_dir()))


if __name__ == "__main__":
    sys.exit(main())
