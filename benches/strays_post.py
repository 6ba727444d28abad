#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecsa_post import DESIGN_FILE, Refused, load_table, report, run_dir  # noqa: E402
from response_post import PASS_EDGE, analyse, deck_params, frequency_response  # noqa: E402

RUNS = ("bare", "floating", "every")
NODES = ("l0", "l3", "l23", "lda", "l1", "l21", "l2", "l12", "l32")
FROM_VIN = ("l0", "l3", "l1", "l2")      # bottom plates that take vin in phase 1
WAVES = ("v(vout)", "v(vcm)", "i(vsup)")
ABSENT_FC = 0.01                         # most a probe may move while its stray is zero


def probe(node):
    return f"i(vstray_{node})"


def passband_shift(h_low, h_high, fs):
    """Largest gain change over the passband between two impulse responses, in dB."""
    band = np.linspace(0.0, PASS_EDGE, 81)
    low = np.abs(frequency_response(h_low, band, fs))
    high = np.abs(frequency_response(h_high, band, fs))
    return float(np.max(np.abs(20 * np.log10(high / low))))


def read_named(path, names):
    """Vectors of a wrdata file written under wr_vecnames, by name, on their common time scale."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"missing {path.name}")
    with path.open(errors="replace") as handle:
        header = handle.readline().split()
    if not header or len(header) % 2 or any(scale != "time" for scale in header[0::2]):
        raise Refused(f"{path.name} has no wrdata header")
    vectors = header[1::2]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise Refused(f"{path.name} lacks {', '.join(missing)}")
    data = load_table(path, len(header), header_lines=1)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise Refused(f"{path.name} holds vectors on different time scales")
    if np.any(np.diff(time) < 0):
        raise Refused(f"waveform {path.name} runs backwards in time")
    return time, {name: data[:, 2 * vectors.index(name) + 1] for name in names}


def phase_charges(time, current, period, start, count):
    """Charge through a probe in each of count half periods from start, in C."""
    edges = start + np.arange(count + 1) * period / 2
    if edges[0] < time[0] - 1e-6 * period or edges[-1] > time[-1] + 1e-6 * period:
        raise Refused("waveform does not cover the phases")
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate([[0.0], np.cumsum(steps)])
    return np.diff(np.interp(edges, time, total))


def node_charges(time, currents, params, nodes):
    """Charge that each stepped stray moved, in fC.

    A node on vin gives what its stray took in the impulse's phase 1, with its sign. A node
    on an OTA output gives the largest charge moved in one phase after the impulse.
    """
    period = params["lecsa_period"]
    idle = int(round(params["lecsa_idle"]))
    record = int(round(params["lecsa_record"]))
    figures = {}
    for node in nodes:
        charges = phase_charges(time, currents[probe(node)], period, idle * period, 2 * record)
        picked = charges[0] if node in FROM_VIN else np.max(np.abs(charges))
        figures[node] = float(picked) * 1e15
    return figures


def check_absent(time, currents, params, nodes, run):
    period = params["lecsa_period"]
    count = 2 * int(round(params["lecsa_idle"] + params["lecsa_record"]))
    for node in nodes:
        charges = phase_charges(time, currents[probe(node)], period, 0.0, count) * 1e15
        if np.max(np.abs(charges)) > ABSENT_FC:
            raise Refused(f"the {run} run moves {np.max(np.abs(charges)):.3g} fC through "
                          f"the probe of {node}, whose stray should be zero")


def least_charge(charges):
    if not charges:
        raise Refused("no stray was stepped")
    return float(min(charges.values()))


def measure(folder):
    params = deck_params(folder)
    design = json.loads(DESIGN_FILE.read_text())
    fs = 1.0 / params["lecsa_period"]
    names = WAVES + tuple(probe(node) for node in NODES)

    responses, errors, waves = {}, {}, {}
    for run in RUNS:
        time, vectors = read_named(folder / f"{run}.dat", names)
        figures, h = analyse(time, *(vectors[name] for name in WAVES), params, design)
        responses[run] = h
        errors[run] = figures["passband_error_db"]
        waves[run] = (time, vectors)

    # each probe must carry nothing in the runs where its stray is zero
    check_absent(*waves["bare"], params, NODES, "bare")
    check_absent(*waves["floating"], params, NODES[1:], "floating")

    floating = node_charges(*waves["floating"], params, ("l0",))
    every = node_charges(*waves["every"], params, NODES)
    charges = {"floating_charge_l0_fc": floating["l0"]}
    charges.update({f"charge_{node}_fc": value for node, value in every.items()})

    figures = {
        "floating_node_shift_db": passband_shift(responses["bare"], responses["floating"], fs),
        "passband_shift_db": passband_shift(responses["bare"], responses["every"], fs),
    }
    figures.update({f"passband_error_{run}_db": errors[run] for run in RUNS})
    figures.update(charges)
    figures["least_charge_fc"] = least_charge(charges)
    return figures


def main():
    folder = run_dir()
    return report("strays", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
