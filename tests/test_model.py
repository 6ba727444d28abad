import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import model_bench  # noqa: E402
import sdg2  # noqa: E402
from lecsa_post import Refused  # noqa: E402
from response_post import f3db, frequency_response  # noqa: E402

DESIGN = json.loads((ROOT / "design" / "lecsa_design.json").read_text())
FS = DESIGN["fs_hz"]
VCM = 0.9


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def transfer_points(gain, cubic, vmax, step):
    vout = np.linspace(-vmax, vmax, 2 * int(round(vmax / step)) + 1)
    return vout, vout / gain + cubic * vout ** 3


def ota(gain=1e9, fc=1e12, pm=60.0, islew=1.0, cubic=0.0, vmax=10.0, step=0.02, table=None):
    params = {}
    if table is None:
        table = np.column_stack(transfer_points(gain, cubic, vmax, step))
    for k in (1, 2, 3):
        params.update(model_bench.table_parameters(k, table))
        params[f"ota{k}_islew_up"] = islew
        params[f"ota{k}_islew_down"] = islew
        for p in (1, 2):
            params[f"ota{k}_fc_p{p}"] = fc
            params[f"ota{k}_pm_p{p}"] = pm
            params[f"ota{k}_cload_p{p}"] = DESIGN["phases"][f"ota{k}_phase{p}"]["load_pf"] * 1e-12
    return params


def write(tmp_path, params, name="params.txt"):
    path = tmp_path / name
    model_bench.write_parameters(path, model_bench.design_capacitors(DESIGN), params)
    return path


def impulse(image, params, tmp_path, *extra):
    return model_bench.run_model(image, params, tmp_path / "h.txt", "+stim=impulse", "+periods=400",
                                 "+amp=1", f"+vcm={VCM}", *extra)


def sine(image, params, tmp_path):
    return model_bench.run_model(image, params, tmp_path / "sine.txt", "+stim=sine", "+periods=2000",
                                 "+amp=0.25", "+freq=5000", f"+vcm={VCM}", "+start=400")


def fitted(freqs):
    x = np.exp(-2j * np.pi * np.asarray(freqs) / FS)
    poly = np.polynomial.polynomial.polyval
    return poly(x, DESIGN["numerator"]) / poly(x, DESIGN["denominator"])


# IDEAL AND FINITE-GAIN OTAS

def test_ideal_otas_give_the_fitted_response(image, tmp_path):
    h = impulse(image, write(tmp_path, ota()), tmp_path)
    band = np.linspace(0.0, 40e3, 161)
    error = 20 * np.log10(np.abs(frequency_response(h, band, FS)) / np.abs(fitted(band)))
    assert np.max(np.abs(error)) < 0.001
    f3 = model_bench.model_f3db(h, FS)
    assert abs(f3 - DESIGN["f3db_hz"]) / DESIGN["f3db_hz"] < 1e-4


def hand_f3db(gain):
    """The charge equations of the network with a virtual ground of -v/A at each OTA."""
    c = model_bench.design_capacitors(DESIGN)
    freqs = np.linspace(0.0, 4e5, 8001)
    m, p = sdg2.system_matrix(c, DESIGN["signs"], freqs, FS)
    a = 1.0 / gain
    m[:, 0, 0] = c["CA1"] * (1 + a) * p + (c["C1"] + c["C21"]) * a
    m[:, 1, 1] = c["CA2"] * (1 + a) * p + (c["C2"] + c["C12"] + c["C32"]) * a
    m[:, 2, 2] = c["CA3"] * (1 + a) * p + c["Ca"] + (c["C3"] + c["C23"] + c["Ca"]) * a + c["C0"] * p * a
    b = np.stack([np.full(len(p), -c["C1"]), np.full(len(p), c["C2"]), -c["C3"] - c["C0"] * p], axis=1)
    v3 = np.linalg.solve(m, b[..., None])[:, 2, 0]
    return f3db(freqs, np.abs(v3))


def test_finite_gain_shifts_f3db_as_the_hand_calculation(image, tmp_path):
    h = impulse(image, write(tmp_path, ota(gain=100.0)), tmp_path)
    model, hand, ideal = model_bench.model_f3db(h, FS), hand_f3db(100.0), DESIGN["f3db_hz"]
    assert (ideal - hand) / ideal > 0.01
    assert abs(model - hand) / (ideal - hand) < 0.01


# SLEW, SETTLING AND NONLINEARITY

def test_slew_limit_below_the_needed_rate_shows_in_thd(image, tmp_path):
    # At 0.5 Vpp and 5 kHz the largest step within a phase is OTA 2's when C23 takes its
    # charge, up to 150 mV (0.61 of its 0.25 V peak). 10 uA carries it in 130 ns into OTA 2's
    # 8.35 pF, while 1 uA moves it 56 mV in the 470 ns of a phase.
    fast = model_bench.thd_dbc(sine(image, write(tmp_path, ota(fc=20e6, pm=70, islew=1e-5)), tmp_path), FS, 5e3)
    slow = model_bench.thd_dbc(sine(image, write(tmp_path, ota(fc=20e6, pm=70, islew=1e-6)), tmp_path), FS, 5e3)
    assert fast < -100
    assert slow > -60


def test_cubic_transfer_gives_odd_harmonics(image, tmp_path):
    samples = sine(image, write(tmp_path, ota(gain=3000.0, cubic=0.02)), tmp_path)
    spectrum = np.abs(np.fft.rfft(samples))
    assert spectrum[30] > 30 * spectrum[20]
    assert -100 < model_bench.thd_dbc(samples, FS, 5e3) < -50


def test_phase_two_input_is_not_read(image, tmp_path):
    params = write(tmp_path, ota(gain=1e4, fc=20e6, pm=65))
    plain = impulse(image, params, tmp_path)
    garbage = impulse(image, params, tmp_path, "+phase2_vin=1.7")
    assert np.array_equal(plain, garbage)


# DC TRANSFER TABLE

# THD of the degree-7 polynomial model of commit 284fbee for these OTAs
POLYNOMIAL_THD = {(3000.0, 0.02): -62.217, (3000.0, 0.005): -74.218, (1e5, 1e-3): -88.171}


@pytest.mark.parametrize("gain, cubic", list(POLYNOMIAL_THD))
def test_cubic_table_gives_the_polynomial_models_thd(image, tmp_path, gain, cubic):
    params = ota(gain=gain, cubic=cubic, vmax=0.7, step=model_bench.SWEEP_STEP)
    thd = model_bench.thd_dbc(sine(image, write(tmp_path, params), tmp_path), FS, 5e3)
    assert thd == pytest.approx(POLYNOMIAL_THD[gain, cubic], abs=0.5)


def edge_transfer(vout):
    """A transfer that is flat to 0.4 V and has no gain beyond, with a seventh-power bend."""
    return vout / 3e4 + 1e-3 * (vout / 0.6) ** 7 + np.clip(np.abs(vout) - 0.4, 0.0, None) * np.sign(vout)


def test_table_step_adds_no_harmonics(image, tmp_path):
    records = []
    for step in (model_bench.SWEEP_STEP, 1e-3):
        vout = np.linspace(-0.6, 0.6, 2 * int(round(0.6 / step)) + 1)
        params = ota(table=np.column_stack([vout, edge_transfer(vout)]))
        records.append(sine(image, write(tmp_path, params, f"params_{step}.txt"), tmp_path))
    coarse, fine = records
    spectrum = np.abs(np.fft.rfft(coarse - fine))
    fundamental = np.abs(np.fft.rfft(fine))[10]
    harmonics = np.sqrt(sum(spectrum[10 * h] ** 2 for h in model_bench.HARMONICS))
    assert 20 * math.log10(harmonics / fundamental) < -130


PROBE = """module need_probe;
  reg  clk = 0;
  real vin = 0.0, vcm = 0.0, vout;
  lecsa_model dut (.clk(clk), .vin(vin), .vcm(vcm), .vout(vout));
  string path;
  integer fd, i;
  real v;
  initial begin
    #1;
    if (!$value$plusargs("probe=%s", path)) $fatal(1, "need_probe: no +probe=FILE");
    fd = $fopen(path, "w");
    for (i = 0; i <= 1600; i = i + 1) begin
      v = -0.8 + 0.001 * i;
      $fdisplay(fd, "%.15e %.15e %.15e", v, dut.need(1, v), dut.need_slope(1, v));
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""


def probed(tmp_path, table):
    source = tmp_path / "need_probe.sv"
    source.write_text(PROBE)
    image = tmp_path / "need_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model_bench.MODEL_SOURCES[0]), str(source)],
                   check=True)
    path = tmp_path / "need.txt"
    subprocess.run(["vvp", "-n", str(image), f"+lecsa_params={write(tmp_path, ota(table=table))}",
                    f"+probe={path}"], check=True, capture_output=True)
    return np.loadtxt(path).T


def test_smooth_table_is_followed_within_nanovolts(tmp_path):
    vout = np.linspace(-0.6, 0.6, 121)
    v, need, slope = probed(tmp_path, np.column_stack([vout, vout / 3e4 + 0.02 * vout ** 3]))
    smooth = np.abs(v) <= 0.6
    assert np.max(np.abs(need[smooth] - (v[smooth] / 3e4 + 0.02 * v[smooth] ** 3))) < 1e-8
    assert np.max(np.abs(slope[smooth] - (1 / 3e4 + 0.06 * v[smooth] ** 2))) < 1e-5
    # beyond the table the input difference takes up all that the output moves
    beyond = v > 0.6 + 1e-9
    assert np.allclose(need[beyond], vout[-1] / 3e4 + 0.02 * vout[-1] ** 3 + (v[beyond] - 0.6), atol=1e-12)


def test_sharp_edge_is_followed_without_ringing(tmp_path):
    vout = np.linspace(-0.6, 0.6, 121)
    edge = np.clip(np.abs(vout) - 0.3, 0.0, None) * np.sign(vout)
    v, need, slope = probed(tmp_path, np.column_stack([vout, vout / 3e4 + edge]))
    exact = v / 3e4 + np.clip(np.abs(v) - 0.3, 0.0, None) * np.sign(v)
    assert np.all(np.diff(need) >= 0) and np.all(slope >= 0)
    # the bend is held to the intervals beside the edge
    away = (np.abs(np.abs(v) - 0.3) > 0.0101) & (np.abs(v) < 0.6)
    assert np.max(np.abs(need[away] - exact[away])) < 1e-12
    assert np.max(np.abs(need - exact)) < 0.01 * 0.3


def set_entry(lines, name, value=None):
    """The parameter lines with entry name given value, or left out when value is None."""
    kept = [line for line in lines if line.split()[0] != name]
    return kept if value is None else kept + [f"{name} {value}"]


@pytest.mark.parametrize("damage", ["missing_point", "beyond_count", "repeated_point", "unsorted_output",
                                    "falling_difference", "fractional_count", "small_count", "one_side",
                                    "leading_zero", "out_of_bounds"])
def test_bad_table_stops_the_model(image, tmp_path, damage):
    vout = np.linspace(-0.5, 0.5, 11)
    table = np.column_stack([vout, vout / 3000.0])
    if damage == "one_side":
        table = table[6:]
    path = write(tmp_path, ota(table=table))
    lines = path.read_text().splitlines()
    if damage == "missing_point":
        lines = set_entry(lines, "ota2_d4")
    elif damage == "beyond_count":
        lines += ["ota2_v11 0.6", "ota2_d11 2e-4"]
    elif damage == "repeated_point":
        lines.append("ota2_v3 -0.2")
    elif damage == "unsorted_output":
        lines = set_entry(lines, "ota2_v5", -0.35)
    elif damage == "falling_difference":
        lines = set_entry(lines, "ota2_d7", 0.0)
    elif damage == "fractional_count":
        lines = set_entry(lines, "ota2_n", 10.5)
    elif damage == "small_count":
        for i in range(2, 11):
            lines = set_entry(set_entry(lines, f"ota2_v{i}"), f"ota2_d{i}")
        lines = set_entry(lines, "ota2_n", 2)
    elif damage == "leading_zero":
        lines = [line.replace("ota2_v3 ", "ota2_v03 ") for line in lines]
    elif damage == "out_of_bounds":
        lines.append("ota2_v5000 1.0")
    path.write_text("\n".join(lines) + "\n")
    assert vvp(image, path, tmp_path).returncode != 0
    with pytest.raises(Refused):
        model_bench.run_model(image, path, tmp_path / "h.txt", "+stim=impulse", "+periods=10",
                              "+amp=1", f"+vcm={VCM}")


# CASCADE
# OTA 2 drives C23 into integrator 3 in phase 1 and OTA 1 drives C12 into integrator 2 in
# phase 2, each while it holds. A driver slow enough to be still slewing at the end of the
# phase must leave the driven integrator short by the charge that the branch did not get.

CAPS = model_bench.design_capacitors(DESIGN)
SLOW = 3e-8                    # A, slew current of the slow driver
PHASE = model_bench.PHASE_TIME


def traced(image, params, tmp_path, periods=12):
    path = tmp_path / "trace.txt"
    model_bench.run_model(image, params, tmp_path / "h.txt", "+stim=impulse", f"+periods={periods}",
                          "+amp=1", f"+vcm={VCM}", f"+trace={path}")
    rows = np.loadtxt(path)
    return {(int(row[0]), int(row[1])): (row[2:5], row[5:8]) for row in rows}


def slow_driver(k):
    params = ota()
    params[f"ota{k}_islew_up"] = SLOW
    params[f"ota{k}_islew_down"] = SLOW
    return params


def slewed(held, own_ground, far_ground, branch, load):
    """Where a holding driver settles to, and where it ends after its branch's charge step and
    a phase of slewing, with whether it is still slewing then. A driver that did not settle
    in the phase before has its virtual ground off, and goes on moving by as much."""
    target = held - own_ground
    start = held - branch * (held - far_ground) / load
    travel = SLOW / load * PHASE
    still = abs(target - start) > travel
    return target, (start + np.sign(target - start) * travel if still else target), still


def test_slewing_ota2_leaves_integrator3_short_by_the_c23_charge(image, tmp_path):
    trace = traced(image, write(tmp_path, slow_driver(2)), tmp_path)
    load = DESIGN["phases"]["ota2_phase1"]["load_pf"] * 1e-12
    cfb = CAPS["CA3"] + CAPS["Ca"]
    short = []
    for n in range(2, 12):
        (vo_held, vg_held), (vo_end, vg_end) = trace[n - 1, 2], trace[n, 1]
        target, expected, still = slewed(vo_held[1], vg_held[1], vg_held[2], CAPS["C23"], load)
        assert vo_end[1] == pytest.approx(expected, abs=1e-9)
        # integrator 3 with an ideal OTA, no input after period 0 and C0's plate at zero
        q0 = -CAPS["C0"] * trace[n - 1, 1][1][2]
        carried = CAPS["CA3"] * (vg_held[2] - vo_held[2]) - q0
        assert vo_end[2] == pytest.approx(-(carried + CAPS["C23"] * vo_end[1]) / cfb, abs=1e-9)
        settled = -(carried + CAPS["C23"] * target) / cfb
        missing = CAPS["C23"] * (target - vo_end[1]) / cfb
        assert vo_end[2] - settled == pytest.approx(missing, abs=1e-9)
        if still:
            short.append(abs(missing))
    assert len(short) >= 3 and max(short) > 3e-4


def test_slewing_ota1_leaves_integrator2_short_by_the_c12_charge(image, tmp_path):
    trace = traced(image, write(tmp_path, slow_driver(1)), tmp_path)
    load = DESIGN["phases"]["ota1_phase2"]["load_pf"] * 1e-12
    short = []
    for n in range(1, 12):
        (vo_held, vg_held), (vo_end, vg_end) = trace[n, 1], trace[n, 2]
        target, expected, still = slewed(vo_held[0], vg_held[0], vg_held[1], CAPS["C12"], load)
        assert vo_end[0] == pytest.approx(expected, abs=1e-9)
        # integrator 2 with an ideal OTA; C2 saw no input after period 0, C32 took v3 in phase 1
        carried = CAPS["CA2"] * (vg_held[1] - vo_held[1]) - CAPS["C32"] * vo_held[2]
        assert vo_end[1] == pytest.approx(-(carried + CAPS["C12"] * vo_end[0]) / CAPS["CA2"], abs=1e-9)
        settled = -(carried + CAPS["C12"] * target) / CAPS["CA2"]
        missing = CAPS["C12"] * (target - vo_end[0]) / CAPS["CA2"]
        assert vo_end[1] - settled == pytest.approx(missing, abs=1e-9)
        if still:
            short.append(abs(missing))
    assert len(short) >= 3 and max(short) > 3e-4


@pytest.mark.parametrize("k", [1, 2])
def test_fast_driver_leaves_the_response_on_the_fitted_h(image, tmp_path, k):
    params = ota()
    params[f"ota{k}_islew_up"] = params[f"ota{k}_islew_down"] = 20e-6
    for p in (1, 2):
        params[f"ota{k}_fc_p{p}"] = 20e6
        params[f"ota{k}_pm_p{p}"] = 70.0
    h = impulse(image, write(tmp_path, params), tmp_path)
    band = np.linspace(0.0, 40e3, 161)
    error = 20 * np.log10(np.abs(frequency_response(h, band, FS)) / np.abs(fitted(band)))
    assert np.max(np.abs(error)) < 0.001


def test_driver_load_without_its_branch_stops_the_model(image, tmp_path):
    params = ota()
    params["ota2_cload_p1"] = 0.9 * CAPS["C23"]
    result = vvp(image, write(tmp_path, params), tmp_path)
    assert result.returncode != 0


# PARAMETER FILE

def vvp(image, params, tmp_path):
    return subprocess.run(["vvp", "-n", str(image), f"+lecsa_params={params}", "+stim=impulse",
                           f"+out={tmp_path / 'h.txt'}", "+periods=10", "+amp=1", f"+vcm={VCM}"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("damage", ["missing_file", "garbled", "missing_entry", "unknown", "repeated", "nan"])
def test_bad_parameter_file_stops_the_model(image, tmp_path, damage):
    path = write(tmp_path, ota())
    lines = path.read_text().splitlines()
    if damage == "missing_file":
        path = tmp_path / "absent.txt"
    elif damage == "garbled":
        lines[3] = lines[3].replace("e-", "x-")
    elif damage == "missing_entry":
        del lines[20]
    elif damage == "unknown":
        lines.append("ota4_g0 0")
    elif damage == "repeated":
        lines.append(lines[5])
    elif damage == "nan":
        lines[5] = lines[5].split()[0] + " nan"
    if damage != "missing_file":
        path.write_text("\n".join(lines) + "\n")
    result = vvp(image, path, tmp_path)
    assert result.returncode != 0
    with pytest.raises(Refused):
        model_bench.run_model(image, path, tmp_path / "h.txt", "+stim=impulse", "+periods=10",
                              "+amp=1", f"+vcm={VCM}")


def test_design_file_with_another_branch_kind_is_refused():
    design = json.loads(json.dumps(DESIGN))
    design["kinds"]["C2"] = "direct"
    with pytest.raises(Refused):
        model_bench.design_capacitors(design)


# MEASUREMENTS

def tone(amplitudes, n=2000, cycles=10):
    k = np.arange(n)
    return sum(a * np.sin(2 * np.pi * h * cycles * k / n + 0.3 * h) for h, a in amplitudes.items())


def test_thd_known_answer():
    assert model_bench.thd_dbc(tone({1: 0.25, 3: 0.25e-3}), FS, 5e3) == pytest.approx(-60.0, abs=0.01)
    assert model_bench.thd_dbc(tone({1: 0.25, 3: 0.5e-3}), FS, 5e3) == pytest.approx(-53.98, abs=0.01)
    both = model_bench.thd_dbc(tone({1: 0.25, 2: 0.25e-3, 5: 0.25e-3}), FS, 5e3)
    assert both == pytest.approx(-60 + 10 * math.log10(2), abs=0.01)
    assert model_bench.thd_dbc(tone({1: 0.25, 11: 0.25e-2}), FS, 5e3) < -200


def test_thd_refuses_a_record_that_is_not_coherent():
    with pytest.raises(Refused):
        model_bench.thd_dbc(tone({1: 0.25})[:1990], FS, 5e3)


def synthetic_sweep(gain, cubic, low, high, offset=50e-6):
    count = int(round(2 * model_bench.SWEEP_LIMIT / model_bench.SWEEP_STEP)) + 1
    forced = np.linspace(-model_bench.SWEEP_LIMIT, model_bench.SWEEP_LIMIT, count)
    # the loop holds the output at the forced value less the input difference; outside the
    # range the output stops and the input difference takes up the rest
    vout = np.clip(forced, -low, high)
    vid = offset + vout / gain + cubic * vout ** 3
    vout = vout - vid
    vid = vid + (forced - np.clip(forced, -low, high))
    return np.column_stack([forced, vout, forced, vid]), forced


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_transfer_table_takes_offset_apart_from_range(offset):
    data, forced = synthetic_sweep(5000.0, 0.0, 0.35, 0.45, offset=offset)
    table, gain = model_bench.transfer_table(data, forced)
    assert table[0, 0] == pytest.approx(-0.35, abs=0.011)
    assert table[-1, 0] == pytest.approx(0.45, abs=0.011)
    assert gain == pytest.approx(5000.0, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.3, 0.6), (0.6, 0.3)])
def test_transfer_table_known_answer(low, high):
    data, forced = synthetic_sweep(5000.0, 1e-3, low, high)
    table, gain = model_bench.transfer_table(data, forced)
    assert table[0, 0] == pytest.approx(-low, abs=0.011)
    assert table[-1, 0] == pytest.approx(high, abs=0.011)
    inside = (forced > -low - 1e-9) & (forced < high + 1e-9)
    assert np.array_equal(table, data[inside][:, [1, 3]])
    assert gain == pytest.approx(5000.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["narrow", "not_monotone", "no_gain"])
def test_transfer_table_refuses_what_the_model_cannot_take(damage):
    if damage == "narrow":
        data, forced = synthetic_sweep(5000.0, 0.0, 0.02, 0.02)
    else:
        data, forced = synthetic_sweep(5000.0, 0.0, 0.4, 0.4)
    if damage == "not_monotone":
        data[80, 3] = data[78, 3]
    elif damage == "no_gain":
        data[:, 3] = data[:, 3] - 2 * data[:, 1] / 5000.0
    with pytest.raises(Refused):
        model_bench.transfer_table(data, forced)


def loads():
    return model_bench.phase_loads(DESIGN)


def write_ota_results(folder, phase=-110.0, swap_slew=False):
    lines = []
    for k in (1, 2, 3):
        for p in (1, 2):
            lines += [f"fc_{k}{p} = {k * 1e6 + p * 1e5:.6e}", f"phase_at_fc_{k}{p} = {phase - k}"]
        data, _ = synthetic_sweep(3000.0, 0.0, 0.45, 0.45)
        np.savetxt(folder / f"transfer{k}.dat", data)
        current = [-20e-6, 0.0, 25e-6] if swap_slew else [20e-6, 0.0, -25e-6]
        np.savetxt(folder / f"slew{k}.dat", np.column_stack([[-0.25, 0.0, 0.25], current]))
    return "\n".join(lines) + "\n"


def test_ota_results_known_answer(tmp_path):
    params, fit = model_bench.read_ota_results(tmp_path, write_ota_results(tmp_path), loads())
    assert params["ota2_fc_p1"] == pytest.approx(2.1e6)
    assert params["ota3_pm_p2"] == pytest.approx(67.0)
    assert params["ota1_islew_up"] == pytest.approx(20e-6)
    assert params["ota1_islew_down"] == pytest.approx(25e-6)
    assert params["ota3_cload_p1"] == pytest.approx(8.733e-12)
    assert fit[1]["gain_db"] == pytest.approx(20 * math.log10(3000.0), abs=0.01)
    assert fit[2]["low"] == pytest.approx(-0.45, abs=0.011)
    count = params["ota3_n"]
    assert params[f"ota3_v{count - 1}"] == pytest.approx(0.45, abs=0.011)
    assert params["ota3_d0"] == pytest.approx(50e-6 + params["ota3_v0"] / 3000.0, rel=1e-3)
    assert f"ota3_v{count}" not in params


def test_ota_results_refuse_wrong_slew_sign(tmp_path):
    with pytest.raises(Refused):
        model_bench.read_ota_results(tmp_path, write_ota_results(tmp_path, swap_slew=True), loads())


def test_ota_results_refuse_a_margin_the_model_cannot_take(tmp_path):
    with pytest.raises(Refused):
        model_bench.read_ota_results(tmp_path, write_ota_results(tmp_path, phase=-60.0), loads())


@pytest.mark.parametrize("damage", ["no_crossover", "garbled_transfer", "missing_slew", "short_transfer"])
def test_ota_results_refuse_missing_or_garbled_input(tmp_path, damage):
    log = write_ota_results(tmp_path)
    if damage == "no_crossover":
        log = log.replace("fc_21 = ", "fc_21 = -1e30 #")
    elif damage == "garbled_transfer":
        text = (tmp_path / "transfer2.dat").read_text().splitlines()
        text[40] = text[40][:10] + " x" + text[40][12:]
        (tmp_path / "transfer2.dat").write_text("\n".join(text) + "\n")
    elif damage == "missing_slew":
        (tmp_path / "slew3.dat").unlink()
    elif damage == "short_transfer":
        data = np.loadtxt(tmp_path / "transfer1.dat")
        np.savetxt(tmp_path / "transfer1.dat", data[:30])
    with pytest.raises(Refused):
        model_bench.read_ota_results(tmp_path, log, loads())


def filter_impulse(count):
    num, den = DESIGN["numerator"], DESIGN["denominator"]
    h = np.zeros(count)
    for n in range(count):
        acc = num[n] if n < len(num) else 0.0
        for j in range(1, min(n, len(den) - 1) + 1):
            acc -= den[j] * h[n - j]
        h[n] = acc / den[0]
    return h


def test_impulse_from_samples_takes_the_settling_off(tmp_path):
    poles = [complex(*p) for p in DESIGN["poles"]]
    idle, record = 20, 110
    basis = model_bench.free_response_basis(poles, idle + record)
    settling = basis @ np.array([0.4e-3, -2e-3, 1e-3, 0.5e-3])
    h = filter_impulse(record)
    samples = settling.copy()
    samples[idle:] += 0.3 * h
    recovered = model_bench.impulse_from_samples(samples, idle, 0.3, poles)
    assert np.max(np.abs(recovered - h)) < 1e-9
    # a plain mean of the idle periods would leave the settling in the record
    mean_only = (samples[idle:] - samples[idle - 10: idle].mean()) / 0.3
    assert np.max(np.abs(mean_only - h)) > 1e-3


def test_impulse_from_samples_refuses_a_drift_of_another_kind():
    poles = [complex(*p) for p in DESIGN["poles"]]
    samples = np.zeros(130)
    samples[:20] = np.where(np.arange(20) % 2, 1e-4, -1e-4)
    with pytest.raises(Refused):
        model_bench.impulse_from_samples(samples, 20, 0.3, poles)


def test_transistor_impulse_refuses_missing_waveform(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_ngspice", lambda folder, name, text: "")
    with pytest.raises(Refused):
        model_bench.transistor_impulse(tmp_path, "header.spice", "cells.spice")
    (tmp_path / "impulse.dat").write_text("0 0.9 0 0.9\n1e-6 garbled 1e-6 0.9\n" * 20)
    with pytest.raises(Refused):
        model_bench.transistor_impulse(tmp_path, "header.spice", "cells.spice")


def test_output_range_below_the_swing_shows_in_thd(image, tmp_path):
    wide = model_bench.thd_dbc(sine(image, write(tmp_path, ota(gain=3000.0, vmax=0.5)), tmp_path), FS, 5e3)
    narrow = model_bench.thd_dbc(sine(image, write(tmp_path, ota(gain=3000.0, vmax=0.15)), tmp_path), FS, 5e3)
    assert wide < -100
    assert narrow > -60


def test_extend_tail_known_answer():
    poles = [complex(*p) for p in DESIGN["poles"]]
    h = filter_impulse(200)
    extended = model_bench.extend_tail(h[:50], poles, 200)
    assert np.max(np.abs(extended - h)) < 1e-9
    with pytest.raises(Refused):
        model_bench.extend_tail(h[:10], poles, 200)


# POLE FIT, IMPULSE DIFFERENCE AND AMPLITUDE

def modes(poles, amplitudes, count, constant=0.0):
    n = np.arange(count)
    real, pair = poles
    return constant + amplitudes[0] * real ** n + (amplitudes[1] * pair ** n).real


@pytest.mark.parametrize("poles", [(0.80, 0.87 + 0.23j), (0.90, 0.75 + 0.35j)])
def test_fit_poles_gives_back_known_modes(poles):
    rng = np.random.default_rng(3)
    record = modes(poles, (0.02, -0.05 + 0.03j), 46, constant=1.2e-3) + rng.normal(0.0, 2e-6, 46)
    real, pair = model_bench.fit_poles(record)
    assert abs(real - poles[0]) < 1e-3
    assert abs(pair - poles[1]) < 1e-3
    assert pair.imag > 0


def test_fit_poles_on_the_design_impulse():
    h = filter_impulse(50)
    real, pair = model_bench.fit_poles(h[model_bench.MODES_FROM:])
    poles = [complex(*p) for p in DESIGN["poles"]]
    assert abs(real - poles[0]) < 1e-6
    assert abs(pair - poles[2]) < 1e-6


@pytest.mark.parametrize("record", ["short", "zero", "noise", "one_mode", "nan"])
def test_fit_poles_refuses_a_record_without_modes(record):
    rng = np.random.default_rng(5)
    data = {
        "short": modes((0.8, 0.87 + 0.23j), (0.02, -0.05j), 20),
        "zero": np.zeros(46),
        "noise": rng.normal(0.0, 1e-3, 46),
        "one_mode": 0.05 * 0.8 ** np.arange(46),
        "nan": np.where(np.arange(46) == 9, np.nan, modes((0.8, 0.87 + 0.23j), (0.02, -0.05j), 46)),
    }[record]
    with pytest.raises(Refused):
        model_bench.fit_poles(data)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_impulse_difference_known_answer(sign):
    transistors = filter_impulse(50)
    peak = np.max(np.abs(transistors))
    model = np.concatenate([transistors, np.zeros(150)])
    model[7] += sign * 0.002
    model[30] -= sign * 0.001
    assert model_bench.impulse_difference_pct(model, transistors) == pytest.approx(100 * 0.002 / peak)
    # the larger miss later in the record
    model[7] -= sign * 0.0015
    assert model_bench.impulse_difference_pct(model, transistors) == pytest.approx(100 * 0.001 / peak)
    # samples beyond the record are not compared
    model[60] += 1.0
    assert model_bench.impulse_difference_pct(model, transistors) == pytest.approx(100 * 0.001 / peak)


def test_impulse_difference_scales_with_the_transistors_peak():
    transistors = filter_impulse(50)
    model = transistors.copy()
    model[3] += 0.001
    single = model_bench.impulse_difference_pct(model, transistors)
    double = model_bench.impulse_difference_pct(2 * transistors + (model - transistors), 2 * transistors)
    assert double == pytest.approx(single / 2)


@pytest.mark.parametrize("damage", ["short_model", "short_record", "nan", "empty"])
def test_impulse_difference_refuses_bad_records(damage):
    transistors = filter_impulse(50)
    model = transistors.copy()
    if damage == "short_model":
        model = model[:40]
    elif damage == "short_record":
        transistors = transistors[:20]
    elif damage == "nan":
        model[12] = np.nan
    elif damage == "empty":
        transistors = np.zeros(50)
    with pytest.raises(Refused):
        model_bench.impulse_difference_pct(model, transistors)


def test_sine_amplitude_from_the_environment():
    assert model_bench.sine_amplitude({}) == 0.25
    assert model_bench.sine_amplitude({"SIGNOFF_AMP": "0.3"}) == 0.3
    assert model_bench.sine_amplitude({"SIGNOFF_AMP": "4e-1"}) == 0.4


@pytest.mark.parametrize("text", ["", "0.3V", "zero", "0", "-0.25", "nan", "inf"])
def test_sine_amplitude_refuses_a_garbled_or_non_positive_value(text):
    with pytest.raises(Refused):
        model_bench.sine_amplitude({"SIGNOFF_AMP": text})
