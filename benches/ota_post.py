#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

import numpy as np

from lecsa_post import DESIGN_FILE, Refused, load_table, report, run_dir

GAIN_CASES = {1: ("xb", "out_b"), 2: ("xg2", "out_g2"), 3: ("xg3", "out_g3")}   # each OTA on its own current
NFETS = ("xmtail", "xmin1", "xmin2", "xmcn1", "xmcn2", "xmmr1", "xmmr2", "xmref", "xmlg1", "xmps")
PFETS = ("xmsrc1", "xmsrc2", "xmcp1", "xmcp2", "xmrs")
MAIN = ("xmtail", "xmin1", "xmin2", "xmcn1", "xmcn2", "xmmr1", "xmmr2", "xmsrc1", "xmsrc2", "xmcp1", "xmcp2")
LEGS = {"tail": "xmtail", "vbp_leg": "xmlg1", "nmos_replica": "xmrs", "pmos_replica": "xmps"}
BOOSTER_NFETS = ("xmbpt", "xmbpi1", "xmbpi2", "xmbpm1", "xmbpm2", "xmbns1", "xmbns2", "xmbnc1", "xmbnc2", "xmbncc")
BOOSTER_PFETS = ("xmbps1", "xmbps2", "xmbpc1", "xmbpc2", "xmbpcc", "xmbnt", "xmbni1", "xmbni2", "xmbnm1", "xmbnm2")
MOS_CAPACITORS = ("xmbpcc", "xmbncc")
BOOSTER_OUTPUTS = {"gbp": "xmbpm2", "gbn": "xmbnm2"}   # the device that pulls each output towards its rail
SHIFTS = (-0.35, 0.0, 0.35)
POINT_TOLERANCE_V = 0.01    # an output this far from its point voids the run
READ_DELAY_S = 470e-9       # after the start of the source's edge
SETTLED_WINDOW_S = 500e-9   # the end of the record, over which the output must be still
DRIFT_SHARE = 1e-4          # of the step, a tenth of the settling limit
STEP_TOLERANCE = 0.03       # reached step against the design file's

POINT = re.compile(r"^output (\S+)$")
NODE = re.compile(r"^v\((\w+)\) = (\S+)$")
DEVICE = re.compile(r"^@m\.(\w+)\.(\w+)\.msky130_fd_pr__([np]fet)_01v8\[(vds|vdsat|id)\] = (\S+)$")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"unreadable value {text}") from None
    if not np.isfinite(value):
        raise Refused(f"non-finite value {text}")
    return value


# SATURATION
def read_saturation(text):
    """Operating points by output shift: node voltages and each device's type, vds, vdsat and id."""
    points = {}
    here = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := POINT.match(line):
            shift = number(match.group(1))
            if shift in points:
                raise Refused(f"output point {shift:+g} V twice")
            here = points[shift] = {"nodes": {}, "devices": {}}
        elif here is None:
            raise Refused(f"line before the first output point: {line}")
        elif match := NODE.match(line):
            here["nodes"][match.group(1)] = number(match.group(2))
        elif match := DEVICE.match(line):
            instance, device, kind, name, value = match.groups()
            entry = here["devices"].setdefault((instance, device), {"type": kind})
            if name in entry:
                raise Refused(f"{instance}.{device} {name} twice at vcm {shift:+g} V")
            entry[name] = number(value)
        else:
            raise Refused(f"unparsed line: {line}")
    if sorted(points) != sorted(SHIFTS):
        raise Refused(f"output points {sorted(points)}, not {list(SHIFTS)}")
    return points


def device_entry(point, instance, device):
    entry = point["devices"].get((instance, device))
    expected = "pfet" if device in PFETS + BOOSTER_PFETS else "nfet"
    if entry is None or not {"vds", "vdsat", "id"} <= entry.keys():
        raise Refused(f"no operating point of {instance}.{device}")
    if entry["type"] != expected:
        raise Refused(f"{instance}.{device} read as {entry['type']}")
    return entry


def margin(entry, label):
    """vds - vdsat. BSIM4 gives both of a pfet as source minus drain, so every type reads positive."""
    if entry["vds"] <= 0 or entry["vdsat"] <= 0:
        raise Refused(f"{label} reads vds {entry['vds']:.4g} and vdsat {entry['vdsat']:.4g}: drain and source swapped")
    return abs(entry["vds"]) - abs(entry["vdsat"])


def check_points(points):
    for shift, point in points.items():
        vcm = point["nodes"].get("cm")
        for ota, (instance, node) in GAIN_CASES.items():
            out = point["nodes"].get(node)
            if vcm is None or out is None:
                raise Refused(f"no output of OTA {ota} at vcm {shift:+g} V")
            if abs(out - vcm - shift) > POINT_TOLERANCE_V:
                raise Refused(f"OTA {ota} at {out - vcm:+.4f} V from vcm, not {shift:+g} V")


def least_margin(points, ota):
    """Least saturation margin of one OTA over its main devices and output points, with its place."""
    instance = GAIN_CASES[ota][0]
    least = None
    for shift, point in sorted(points.items()):
        for device in MAIN:
            value = margin(device_entry(point, instance, device), f"{instance}.{device}")
            if least is None or value < least[0]:
                least = (value, device, shift)
    return least


def source_to_tail(point, ota):
    instance = GAIN_CASES[ota][0]
    currents = {device: device_entry(point, instance, device)["id"] for device in ("xmtail", "xmsrc1", "xmsrc2")}
    if min(currents.values()) <= 0:
        raise Refused(f"OTA {ota} holds a device with no current")
    return min(currents["xmsrc1"], currents["xmsrc2"]) / currents["xmtail"]


def bias_legs(point, ota):
    """Tail, folding-source bias leg and the two replica legs, each over the OTA's reference current."""
    instance = GAIN_CASES[ota][0]
    reference = device_entry(point, instance, "xmref")["id"]
    if reference <= 0:
        raise Refused(f"OTA {ota} has no reference current")
    return {f"{name}{ota}_over_ib": device_entry(point, instance, device)["id"] / reference
            for name, device in LEGS.items()}


def shift_label(shift):
    return f"vcm {'-' if shift < 0 else '+'} {abs(shift):g} V"


def saturation(text):
    points = read_saturation(text)
    check_points(points)
    figures = {}
    places = {}
    for ota in GAIN_CASES:
        value, device, shift = least_margin(points, ota)
        figures[f"sat_margin{ota}_v"] = value
        places[ota] = f"OTA {ota} {device} at {shift_label(shift)}"
    worst = min(GAIN_CASES, key=lambda ota: figures[f"sat_margin{ota}_v"])
    figures["sat_margin_v"] = figures[f"sat_margin{worst}_v"]
    for ota in GAIN_CASES:
        figures[f"src_to_tail{ota}"] = source_to_tail(points[0.0], ota)
        figures |= bias_legs(points[0.0], ota)
    return figures, f"least saturation margin: {places[worst]}"


# BOOSTERS
def boosters(points):
    """Least saturation margin of the booster devices, MOS capacitors aside, and the margin of each
    booster output to the rail that its output device pulls it towards."""
    figures = {}
    least = floor = None
    for ota, (instance, _) in GAIN_CASES.items():
        least_here = None
        for shift, point in sorted(points.items()):
            for device in BOOSTER_NFETS + BOOSTER_PFETS:
                if device in MOS_CAPACITORS:
                    continue
                value = margin(device_entry(point, instance, device), f"{instance}.{device}")
                if least_here is None or value < least_here[0]:
                    least_here = (value, ota, device, shift)
            for output, device in BOOSTER_OUTPUTS.items():
                value = margin(device_entry(point, instance, device), f"{instance}.{device}")
                name = f"{output}_floor_margin_v"
                figures[name] = min(figures.get(name, value), value)
                if floor is None or value < floor[0]:
                    floor = (value, ota, output, shift)
        figures[f"booster_sat_margin{ota}_v"] = least_here[0]
        if least is None or least_here[0] < least[0]:
            least = least_here
    figures["booster_sat_margin_v"] = least[0]
    figures["booster_floor_margin_v"] = floor[0]
    places = [f"least booster saturation margin: OTA {least[1]} {least[2]} at {shift_label(least[3])}",
              f"least booster output margin: {floor[2]} of OTA {floor[1]} at {shift_label(floor[3])}"]
    return figures, places


def booster_steps(path):
    """Least margin of each booster output to its rail over the large steps.

    The record holds time, then for each OTA in turn the vds and vdsat of xmbpm2 and of xmbnm2.
    """
    data = load_table(path, 13, min_rows=100)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise Refused(f"{Path(path).name} has no rising time column")
    figures = {}
    least = None
    for ota in (1, 2, 3):
        for k, (output, device) in enumerate(BOOSTER_OUTPUTS.items()):
            column = 4 * ota - 3 + 2 * k
            vds, vdsat = data[:, column], data[:, column + 1]
            # vds may touch zero while the output sits on its rail, but not before the step
            if np.any(vdsat <= 0) or vds[0] <= 0:
                raise Refused(f"xs{ota}.{device} reads vds {vds[0]:.4g} and vdsat {vdsat.min():.4g}: drain and source swapped")
            values = vds - vdsat
            worst = int(np.argmin(values))
            name = f"{output}_floor_step{ota}_v"
            figures[name] = values[worst]
            if least is None or values[worst] < least[0]:
                least = (values[worst], ota, output, time[worst])
    figures["booster_floor_step_v"] = least[0]
    place = f"least booster output margin in the steps: {least[2]} of OTA {least[1]} at {1e6 * least[3]:.3f} us"
    return figures, place


# LARGE STEPS
def crossing(time, share, level):
    """First time at which a rising share of a swing reaches level, by linear interpolation."""
    above = np.nonzero(share >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise Refused(f"source never crosses {level:.0%} of its swing")
    k = above[0]
    return time[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (time[k] - time[k - 1])


def edge_start(time, source):
    """Start of a linear source edge, extrapolated from its 10 and 90 percent crossings."""
    swing = source[-1] - source[0]
    if abs(swing) < 1e-3:
        raise Refused("step source never moves")
    share = (source - source[0]) / swing
    low, high = crossing(time, share, 0.1), crossing(time, share, 0.9)
    return low - (high - low) / 8


def step_error(time, source, output, vcm, expected_v):
    """Error at the reading time as a share of the step in percent, and the step reached in volts."""
    start = edge_start(time, source)
    read = start + READ_DELAY_S
    if read > time[-1] - SETTLED_WINDOW_S:
        raise Refused("record ends before the output can settle")
    initial = np.interp(start, time, output)
    settled = output[-1]
    step = settled - initial
    if abs(initial - vcm) > POINT_TOLERANCE_V:
        raise Refused(f"output at {initial - vcm:+.4f} V from vcm before the step")
    if step <= 0 or abs(step - expected_v) > STEP_TOLERANCE * expected_v:
        raise Refused(f"step of {1000 * step:.1f} mV against {1000 * expected_v:.1f} mV")
    drift = settled - np.interp(time[-1] - SETTLED_WINDOW_S, time, output)
    if abs(drift) > DRIFT_SHARE * step:
        raise Refused(f"output still moves by {1e6 * drift:.1f} uV at the end of the record")
    return 100 * abs(np.interp(read, time, output) - settled) / step, step


def steps(path, design):
    data = load_table(path, 8, min_rows=100)
    time, vcm = data[:, 0], data[0, 1]
    if np.any(np.diff(time) <= 0):
        raise Refused(f"{Path(path).name} has no rising time column")
    figures = {}
    for ota in (1, 2, 3):
        source, output = data[:, 2 * ota], data[:, 2 * ota + 1]
        error, step = step_error(time, source, output, vcm, design["step_v"][f"ota{ota}"])
        figures[f"step{ota}_mv"] = 1000 * step
        figures[f"step{ota}_error_pct"] = error
    figures["step_error_pct"] = max(figures[f"step{ota}_error_pct"] for ota in (1, 2, 3))
    return figures


def analyse(folder, design):
    path = Path(folder) / "saturation.txt"
    if not path.is_file():
        raise Refused("no saturation.txt")
    text = path.read_text(errors="replace")
    figures, place = saturation(text)
    booster_figures, booster_places = boosters(read_saturation(text))
    figures |= booster_figures
    figures |= steps(Path(folder) / "steps.dat", design)
    step_figures, step_place = booster_steps(Path(folder) / "booster_steps.dat")
    figures |= step_figures
    return figures, "\n".join([place, *booster_places, step_place])


def main():
    design = json.loads(DESIGN_FILE.read_text())
    return report("ota", lambda: analyse(run_dir(), design))


if __name__ == "__main__":
    sys.exit(main())
