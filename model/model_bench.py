#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lecsa_post import (DESIGN_FILE, Refused, check_ngspice_log, load_table, read_log_figures,  # noqa: E402
                        report, run_parameter, work_dir)
from response_post import f3db, frequency_response, read_params, read_wrdata, sample_output  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "lecsa_model.sv", ROOT / "model" / "lecsa_model_tb.sv"]
IMPULSE_DECK = ROOT / "benches" / "model_impulse.sp"

KINDS = {
    "C1": "direct", "C3": "direct", "Ca": "direct", "C12": "direct", "C23": "direct",
    "C2": "delayed", "C21": "delayed", "C32": "delayed", "C0": "floating",
}
OWNER = {
    "CA1": "int1", "C1": "int1", "C21": "int1",
    "CA2": "int2", "C2": "int2", "C12": "int2", "C32": "int2",
    "CA3": "int3", "C3": "int3", "C0": "int3", "C23": "int3", "Ca": "int3",
}
BIAS_OUTPUT = {1: "ib1", 2: "ib2", 3: "ib3"}

PHASE_TIME = 470e-9            # settling time within a phase, as the settling row takes it
SWEEP_LIMIT = 0.7              # V about vcm, DC transfer sweep
SWEEP_STEP = 0.01
TRACK_ERROR = 1e-3             # V, output further off its forced value than at vcm: beyond the range
TABLE_LEAST = 8                # points that a tracked range must hold
GAIN_SPAN = 0.1                # V about vcm, cubic fit for the gain figure
SLEW_DRIVE = 0.25              # V on the inverting input for the slew current
MIM_PF_PER_UM2 = 2e-3          # cap_mim_m3_1 area capacitance, for the load squares

IMPULSE_PERIODS = 200
IMPULSE_AMP = 0.3
SINE_FREQ = 5e3
SINE_AMP = 0.25                # V, 0.5 Vpp, unless SIGNOFF_AMP gives another
SINE_SETTLE = 1000             # periods, over 100 time constants of the slowest pole
SINE_RECORD = 2000             # ten periods of the sine, so every harmonic falls on a bin
HARMONICS = range(2, 11)


# DESIGN FILE

def design_capacitors(design):
    for name, kind in KINDS.items():
        if design["kinds"].get(name) != kind:
            raise Refused(f"design file gives {name} as {design['kinds'].get(name)}; the model has it {kind}")
    if set(design["kinds"]) != set(KINDS):
        raise Refused("design file has branches that the model does not know")
    return {name: design["counts"][name] * design["unit_pf"][owner] * 1e-12 for name, owner in OWNER.items()}


def phase_loads(design):
    loads = {}
    for k in (1, 2, 3):
        for p in (1, 2):
            entry = design["phases"][f"ota{k}_phase{p}"]
            loads[k, p] = (entry["feedback_factor"], entry["load_pf"] * 1e-12)
    return loads


# OTA DECKS
# Every OTA takes its own output of a bias block, as in the filter, so two bias blocks feed
# the loops of each OTA in its two phases and a third feeds the held outputs for slew. A deck
# of its own, with one bias block, holds the DC transfer, because ngspice here solves every
# point of a DC sweep afresh, which is slow in the larger deck.

def mim_squares(name, node, farads):
    count = max(1, math.ceil(farads / 2.1e-12))
    side = math.sqrt(farads / count * 1e12 / MIM_PF_PER_UM2)
    return [f"x{name}_{n} 0 {node} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}" for n in range(count)]


def deck_head(title, header, netlist, bias_blocks):
    lines = [title, f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vcm cm 0 {vcm}"]
    for b in range(bias_blocks):
        lines.append(f"xbias{b} ib1_{b} ib2_{b} ib3_{b} vdd 0 lecsa_bias")
    return lines


def ota_ac_deck(header, netlist, loads):
    lines = deck_head("LECSA OTA loops and slew for the model", header, netlist, 3)

    # loops broken for AC and closed at DC through the inductor
    for k in (1, 2, 3):
        for p in (1, 2):
            tag = f"{k}{p}"
            lines += [
                f"vsig{tag} sig{tag} cm dc 0 ac 1",
                f"rsig{tag} sig{tag} inp{tag} 50 noisy=0",
                f"xota{tag} inp{tag} inn{tag} out{tag} {BIAS_OUTPUT[k]}_{p - 1} vdd 0 lecsa_ota",
                f"lfb{tag} out{tag} inn{tag} 1g",
                f"cfb{tag} inn{tag} cm 1",
            ]
            lines += mim_squares(f"load{tag}", f"out{tag}", loads[k, p][1])

    # slew current into an output held at vcm
    for k in (1, 2, 3):
        lines += [
            f"vdrive{k} drive{k} cm dc 0",
            f"xslew{k} cm drive{k} held{k} {BIAS_OUTPUT[k]}_2 vdd 0 lecsa_ota",
            f"vhold{k} held{k} cm dc 0",
        ]

    control = [".control", "set num_threads=1", "ac dec 100 1k 1g"]
    for k in (1, 2, 3):
        for p in (1, 2):
            tag = f"{k}{p}"
            beta = loads[k, p][0]
            control += [
                f"let loopdb{tag} = db({beta} * v(out{tag}))",
                f"let ph{tag} = 180 / pi * cph(v(out{tag}))",
                f"let fc{tag} = -1e30",
                f"let phfc{tag} = -1e30",
                f"meas ac fc{tag} when loopdb{tag}=0 fall=1",
                f"meas ac phfc{tag} find ph{tag} when loopdb{tag}=0 fall=1",
                f"echo \"fc_{tag} = $&fc{tag}\"",
                f"echo \"phase_at_fc_{tag} = $&phfc{tag}\"",
            ]
    for k in (1, 2, 3):
        control += [
            f"dc vdrive{k} {-SLEW_DRIVE} {SLEW_DRIVE} {SLEW_DRIVE}",
            f"wrdata slew{k}.dat i(vhold{k})",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def ota_dc_deck(header, netlist):
    lines = deck_head("LECSA OTA DC transfer for the model", header, netlist, 1)

    # the output is forced to vcm + shift through the loop, with both inputs near vcm as on
    # a virtual ground; eshift is a bench source that moves all three loops with vsweep
    lines.append("vsweep sweep 0 dc 0")
    for k in (1, 2, 3):
        lines += [
            f"xota{k} cm inn{k} out{k} {BIAS_OUTPUT[k]}_0 vdd 0 lecsa_ota",
            f"eshift{k} out{k} fb{k} sweep 0 1",
            f"rfb{k} fb{k} inn{k} 1",
        ]
    control = [".option reltol=1e-6 vntol=1e-9", ".control", "set num_threads=1",
               f"dc vsweep {-SWEEP_LIMIT} {SWEEP_LIMIT} {SWEEP_STEP}"]
    for k in (1, 2, 3):
        control.append(f"wrdata transfer{k}.dat v(out{k})-v(cm) v(cm)-v(inn{k})")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Refused(f"ngspice failed on {deck_name} (exit {result.returncode})")
    return check_ngspice_log(log)


# FITS

def crossover(figures, tag):
    fc = figures.get(f"fc_{tag}")
    phase = figures.get(f"phase_at_fc_{tag}")
    if fc is None or phase is None or fc <= 0 or phase < -1e29:
        raise Refused(f"no loop crossover for OTA {tag[0]} in phase {tag[1]}")
    pm = 180.0 + phase
    if not 0 < pm < 90:
        raise Refused(f"OTA {tag[0]} phase {tag[1]}: phase margin {pm:.1f} deg outside the model's 0 to 90")
    return fc, pm


def transfer_table(data, forced):
    """Output and input difference over the tracked range, with the gain at vcm."""
    vout, vid = data[:, 1], data[:, 3]
    # the error is taken against the one at vcm, so that the OTA's offset does not read as
    # a loss of range
    centre = int(np.argmin(np.abs(forced)))
    error = vout - forced
    tracked = np.abs(error - error[centre]) < TRACK_ERROR
    low = centre
    while low > 0 and tracked[low - 1]:
        low -= 1
    high = centre
    while high < len(forced) - 1 and tracked[high + 1]:
        high += 1
    if high - low + 1 < TABLE_LEAST or not vout[low] < 0 < vout[high]:
        raise Refused(f"OTA output range of {vout[low]:.3f} to {vout[high]:.3f} V about vcm is too narrow for the table")
    table = np.column_stack([vout[low:high + 1], vid[low:high + 1]])
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) < 0):
        raise Refused("OTA DC transfer is not monotone over its tracked range")
    near = np.abs(table[:, 0]) <= GAIN_SPAN
    if np.count_nonzero(near) < 5:
        raise Refused("too few points about vcm for the OTA gain")
    slope = np.polynomial.polynomial.polyfit(table[near, 0], table[near, 1], 3)[1]
    if slope <= 0:
        raise Refused("OTA DC transfer has no gain at vcm")
    return table, 1.0 / slope


def slew_currents(data):
    """Output current into the held output at the most negative and positive drive."""
    drive, current = data[:, 0], data[:, 1]
    if len(drive) != 3 or not drive[0] < 0 < drive[2]:
        raise Refused("slew sweep is not the three drive points")
    # the drive is on the inverting input, so a negative drive pulls the output up and the
    # source that holds it then sinks the OTA's current
    up, down = current[0], -current[2]
    if up <= 0 or down <= 0:
        raise Refused("OTA slew currents have the wrong sign")
    return up, down


def ota_parameters(folder, header, netlist, design):
    loads = phase_loads(design)
    log = run_ngspice(folder, "ota_loops.sp", ota_ac_deck(header, netlist, loads))
    run_ngspice(folder, "ota_transfer.sp", ota_dc_deck(header, netlist))
    return read_ota_results(folder, log, loads)


def read_ota_results(folder, log, loads):
    figures = read_log_figures(log)
    params, fit = {}, {}
    for k in (1, 2, 3):
        for p in (1, 2):
            fc, pm = crossover(figures, f"{k}{p}")
            params[f"ota{k}_fc_p{p}"] = fc
            params[f"ota{k}_pm_p{p}"] = pm
            params[f"ota{k}_cload_p{p}"] = loads[k, p][1]
        data = load_table(folder / f"transfer{k}.dat", 4, min_rows=80)
        forced = np.linspace(-SWEEP_LIMIT, SWEEP_LIMIT, len(data))
        if not np.allclose(data[:, 0], forced, atol=1e-6):
            raise Refused(f"transfer{k}.dat does not hold the sweep")
        table, gain = transfer_table(data, forced)
        params.update(table_parameters(k, table))
        up, down = slew_currents(load_table(folder / f"slew{k}.dat", 2, min_rows=3))
        params[f"ota{k}_islew_up"] = up
        params[f"ota{k}_islew_down"] = down
        fit[k] = {"gain_db": 20 * math.log10(gain), "low": table[0, 0], "high": table[-1, 0]}
    return params, fit


def table_parameters(k, table):
    params = {f"ota{k}_n": len(table)}
    for i, (vout, vid) in enumerate(table):
        params[f"ota{k}_v{i}"] = vout
        params[f"ota{k}_d{i}"] = vid
    return params


# MODEL RUNS

def write_parameters(path, capacitors, ota):
    lines = [f"{name} {value:.12e}" for name, value in capacitors.items()]
    lines += [f"{name} {value:.12e}" for name, value in ota.items()]
    lines.append(f"phase_time {PHASE_TIME:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    image = folder / "lecsa_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise Refused(f"iverilog failed: {result.stderr.strip()[:300]}")
    return image


def run_model(image, params, out, *options):
    command = ["vvp", "-n", str(image), f"+lecsa_params={params}", f"+out={out}"] + list(options)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise Refused(f"model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return load_table(out, 1, min_rows=10)[:, 0]


def thd_dbc(samples, fs, frequency, harmonics=HARMONICS):
    """THD of a coherent record, from the FFT bins of the harmonics."""
    samples = np.asarray(samples, float)
    n = len(samples)
    cycles = frequency * n / fs
    if n < 64 or abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise Refused("sine record is not coherent")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[int(round(cycles))]
    if fundamental <= 0:
        raise Refused("no fundamental in the sine record")
    power = 0.0
    for h in harmonics:
        bin_index = int(round(h * cycles)) % n
        if bin_index > n // 2:
            bin_index = n - bin_index
        power += spectrum[bin_index] ** 2
    if power <= 0:
        return -300.0
    return 10 * math.log10(power) - 20 * math.log10(fundamental)


def model_f3db(h, fs):
    freqs = np.linspace(0.0, 4e5, 8001)
    return f3db(freqs, np.abs(frequency_response(h, freqs, fs)))


# TRANSISTOR IMPULSE
# The filter starts at vcm and is still settling to its offset when the impulse comes. Its
# free response is a constant and the modes of its three poles, one real and one complex pair.
# The poles are fitted to the record from the fourth period after the impulse, where the
# numerator has passed, and the same modes are fitted over the idle periods and their
# extension taken off the record. The tail beyond the record is carried on from those modes.

FIT_FROM = 3                   # first idle period of the fit
FIT_RESIDUAL_LIMIT = 50e-6     # V rms; beyond it the idle output is not the filter's own settling
MODES_FROM = 4                 # first recorded period that is the poles' modes alone
MODES_LEAST = 24               # periods that the pole fit needs at the least
MODES_RESIDUAL_LIMIT = 0.01    # share of the record's rms that the three modes may leave


def free_response_basis(poles, count):
    n = np.arange(count)
    columns = [np.ones(count)]
    for pole in poles:
        if pole.imag > 0:
            columns += [(pole ** n).real, (pole ** n).imag]
        elif pole.imag == 0:
            columns.append(pole.real ** n)
    return np.column_stack(columns)


def fit_poles(record):
    """One real pole and one complex pair, with a constant, fitted by least squares to a
    record of the filter's free response; returns the real pole and the pair's upper pole."""
    record = np.asarray(record, float)
    if len(record) < MODES_LEAST or not np.all(np.isfinite(record)):
        raise Refused(f"record of {len(record)} periods is too short or garbled for the pole fit")

    # first guess by linear prediction on the differences, which drop the constant
    step = np.diff(record)
    rows = np.column_stack([step[2:-1], step[1:-2], step[:-3]])
    prediction, *_ = np.linalg.lstsq(rows, step[3:], rcond=None)
    roots = np.roots(np.concatenate([[1.0], -prediction]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    pair = roots[roots.imag >= 1e-9]
    if len(real) != 1 or len(pair) != 1:
        raise Refused("record does not hold one real pole and one complex pair")

    def residual(x):
        basis = free_response_basis([complex(x[0], 0.0), complex(x[1], abs(x[2]))], len(record))
        coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
        return basis @ coefficients - record

    solution = least_squares(residual, [real[0], pair[0].real, pair[0].imag], x_scale=1e-3,
                             xtol=1e-12, ftol=1e-12)
    poles = [complex(solution.x[0], 0.0), complex(solution.x[1], abs(solution.x[2]))]
    if any(abs(pole) >= 1 for pole in poles) or poles[1].imag <= 0:
        raise Refused("fitted poles are not those of a stable filter")

    # a record of fewer modes fits as well with one of them at no amplitude
    basis = free_response_basis(poles, len(record))
    coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
    spread = np.sqrt(np.mean((record - record.mean()) ** 2))
    left = np.sqrt(np.mean((basis @ coefficients - record) ** 2))
    real_mode = np.sqrt(np.mean((basis[:, 1] * coefficients[1]) ** 2))
    pair_mode = np.sqrt(np.mean((basis[:, 2:] @ coefficients[2:]) ** 2))
    if not solution.success or spread <= 0 or left > MODES_RESIDUAL_LIMIT * spread:
        raise Refused("record is not the modes of three poles")
    if min(real_mode, pair_mode) < MODES_RESIDUAL_LIMIT * spread:
        raise Refused("record does not hold both a real mode and a complex pair")
    return poles


def impulse_from_samples(samples, idle, amp, poles):
    if idle - FIT_FROM < 3 * len(poles):
        raise Refused("too few idle periods for the free-response fit")
    basis = free_response_basis(poles, len(samples))
    fit = slice(FIT_FROM, idle)
    coefficients, *_ = np.linalg.lstsq(basis[fit], samples[fit], rcond=None)
    residual = np.sqrt(np.mean((samples[fit] - basis[fit] @ coefficients) ** 2))
    if residual > FIT_RESIDUAL_LIMIT:
        raise Refused(f"idle output departs from the filter's free response by {residual * 1e6:.0f} uV rms")
    return (samples[idle:] - basis[idle:] @ coefficients) / amp


def extend_tail(h, poles, length):
    """After the numerator has passed, the response is the poles' modes alone, so the record
    is carried on from a fit of their amplitudes."""
    if len(h) - MODES_FROM < 3 * len(poles):
        raise Refused("transistor record too short for its tail fit")
    basis = free_response_basis(poles, length)[:, 1:]
    coefficients, *_ = np.linalg.lstsq(basis[MODES_FROM:len(h)], h[MODES_FROM:], rcond=None)
    return np.concatenate([h, (basis @ coefficients)[len(h):]])


def transistor_impulse(folder, header, netlist):
    text = IMPULSE_DECK.read_text()
    text = text.replace("SIGNOFF_HEADER", header).replace("SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", str(ROOT))
    run_ngspice(folder, "model_impulse.sp", text)
    params = read_params(text)
    period = params["lecsa_period"]
    idle, record = int(round(params["lecsa_idle"])), int(round(params["lecsa_record"]))
    time, (vout, vcm) = read_wrdata(folder / "impulse.dat", 2)
    samples = sample_output(time, vout, vcm, period, idle + record)
    poles = fit_poles(samples[idle + MODES_FROM:])
    h = impulse_from_samples(samples, idle, params["lecsa_amp"], poles)
    return h, extend_tail(h, poles, IMPULSE_PERIODS), poles


# The row on this figure is set at 0.3%. signoff sim of this bench gave 0.178%, 0.146% and
# 0.200% at tt, ss_cold and ff_hot (2026-12-25), most of it a first sample 1.1% short in the
# transistors that the model does not explain. The transistor deck at reltol 1e-4 stays within
# 0.009% of the peak of the same deck at reltol 1e-5 (0.0088% at tt, 0.0029% at ff_hot).
def impulse_difference_pct(model, transistors):
    """Largest difference of the model's impulse response from the transistors' over the
    recorded periods, sample by sample, in percent of the transistors' peak."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if len(transistors) < MODES_LEAST or len(model) < len(transistors):
        raise Refused("impulse records too short to compare")
    model = model[:len(transistors)]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise Refused("impulse records hold non-finite values")
    peak = np.max(np.abs(transistors))
    if peak <= 0:
        raise Refused("transistor impulse response is empty")
    return 100.0 * float(np.max(np.abs(model - transistors))) / peak


def sine_amplitude(environ):
    return run_parameter(environ, "amp", SINE_AMP, 0.0, math.inf)


def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise Refused("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    vcm = os.environ.get("SIGNOFF_VCM")
    if vcm is None:
        raise Refused("SIGNOFF_VCM is not set")
    amplitude = sine_amplitude(os.environ)
    design = json.loads(DESIGN_FILE.read_text())
    fs = design["fs_hz"]
    capacitors = design_capacitors(design)

    ota, fit = ota_parameters(folder, header, netlist, design)
    params = folder / "model_params.txt"
    write_parameters(params, capacitors, ota)
    image = compile_model(folder)

    # the model starts at zero, and the measured OTA offsets settle in the first 200 periods;
    # ten periods ahead of the impulse give the baseline
    record = run_model(image, params, folder / "model_impulse_record.txt", "+stim=impulse",
                       f"+periods={IMPULSE_PERIODS + 10}", f"+amp={IMPULSE_AMP}", f"+vcm={vcm}",
                       "+start=200", "+impulse_at=10")
    h_model = (record[10:] - record[:10].mean()) / IMPULSE_AMP
    np.savetxt(folder / "model_impulse.txt", h_model)
    sine = run_model(image, params, folder / "model_sine.txt", "+stim=sine",
                     f"+periods={SINE_RECORD}", f"+amp={amplitude}", f"+freq={SINE_FREQ}",
                     f"+vcm={vcm}", f"+start={SINE_SETTLE}", f"+period={1.0 / fs}")

    recorded, h_transistor, poles = transistor_impulse(folder, header, netlist)
    np.savetxt(folder / "transistor_impulse.txt", recorded)
    f_model = model_f3db(h_model, fs)
    f_transistor = model_f3db(h_transistor, fs)

    figures = {
        "thd_dbc": thd_dbc(sine, fs, SINE_FREQ),
        "sine_amp_v": amplitude,
        "f3db_vs_transistors_pct": 100.0 * (f_model - f_transistor) / f_transistor,
        "f3db_model_khz": f_model / 1e3,
        "f3db_transistors_khz": f_transistor / 1e3,
        "impulse_difference_pct": impulse_difference_pct(h_model, recorded),
        "transistor_pole_real": poles[0].real,
        "transistor_pole_pair_abs": abs(poles[1]),
        "transistor_pole_pair_deg": math.degrees(math.atan2(poles[1].imag, poles[1].real)),
    }
    for k in (1, 2, 3):
        figures[f"ota{k}_gain_db"] = fit[k]["gain_db"]
        figures[f"ota{k}_range_v"] = min(-fit[k]["low"], fit[k]["high"])
        figures[f"ota{k}_range_low_v"] = fit[k]["low"]
        figures[f"ota{k}_range_high_v"] = fit[k]["high"]
        figures[f"ota{k}_slew_up_vus"] = ota[f"ota{k}_islew_up"] / ota[f"ota{k}_cload_p1"] / 1e6
        figures[f"ota{k}_pm_p1_deg"] = ota[f"ota{k}_pm_p1"]
        figures[f"ota{k}_fc_p1_mhz"] = ota[f"ota{k}_fc_p1"] / 1e6
    return figures


def main():
    return report("model", lambda: measure(work_dir()))


if __name__ == "__main__":
    sys.exit(main())
