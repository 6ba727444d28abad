import json
import re
from pathlib import Path

import numpy as np
import pytest

import ota_post as post

VCM = 0.9
DESIGN = {"step_v": {"ota1": 0.2932, "ota2": 0.35, "ota3": 0.3372}}
INSTANCES = {1: ("xb", "out_b"), 2: ("xg2", "out_g2"), 3: ("xg3", "out_g3")}


# SATURATION
def saturation_text(changes=None, shifts=(-0.35, 0.35, 0.0), outputs=None):
    """A saturation.txt with every margin 0.4 V and every current 20 uA, tails 40 uA, but for changes.

    changes maps (shift, instance, device) to a dict of vds, vdsat or id.
    """
    changes = changes or {}
    outputs = outputs or {}
    lines = [""]
    for shift in shifts:
        lines.append(f"output {shift:g}")
        lines.append(f"v(cm) = {VCM:.10e}")
        for ota, (instance, node) in INSTANCES.items():
            lines.append(f"v({node}) = {outputs.get((shift, ota), VCM + shift):.10e}")
        for instance, _ in INSTANCES.values():
            for device in post.NFETS + post.PFETS + post.BOOSTER_NFETS + post.BOOSTER_PFETS:
                kind = "pfet" if device in post.PFETS + post.BOOSTER_PFETS else "nfet"
                values = {"vds": 0.5, "vdsat": 0.1, "id": 40e-6 if device == "xmtail" else 21e-6}
                if device in post.MOS_CAPACITORS:
                    values = {"vds": -1e-12, "vdsat": 0.3, "id": 0.0}
                values |= changes.get((shift, instance, device), {})
                for name, value in values.items():
                    lines.append(f"@m.{instance}.{device}.msky130_fd_pr__{kind}_01v8[{name}] = {value:.10e}")
    return "\n".join(lines) + "\n"


def test_least_margin_names_its_device_and_point():
    text = saturation_text({(0.35, "xg3", "xmcp2"): {"vds": 0.30, "vdsat": 0.12},
                            (-0.35, "xb", "xmmr1"): {"vds": 0.25, "vdsat": 0.05}})
    figures, place = post.saturation(text)
    assert figures["sat_margin3_v"] == pytest.approx(0.18)
    assert figures["sat_margin1_v"] == pytest.approx(0.20)
    assert figures["sat_margin2_v"] == pytest.approx(0.40)
    assert figures["sat_margin_v"] == pytest.approx(0.18)
    assert place == "least saturation margin: OTA 3 xmcp2 at vcm + 0.35 V"


def test_least_margin_in_the_other_order():
    text = saturation_text({(0.35, "xg3", "xmcp2"): {"vds": 0.30, "vdsat": 0.12},
                            (-0.35, "xb", "xmmr1"): {"vds": 0.20, "vdsat": 0.05}})
    figures, place = post.saturation(text)
    assert figures["sat_margin_v"] == pytest.approx(0.15)
    assert place == "least saturation margin: OTA 1 xmmr1 at vcm - 0.35 V"


def test_device_in_triode_gives_a_negative_margin():
    text = saturation_text({(-0.35, "xg2", "xmcn2"): {"vds": 0.128, "vdsat": 0.146}})
    figures, place = post.saturation(text)
    assert figures["sat_margin2_v"] == pytest.approx(-0.018)
    assert figures["sat_margin_v"] == pytest.approx(-0.018)
    assert "OTA 2 xmcn2 at vcm - 0.35 V" in place


def test_pfet_reads_positive_and_a_swapped_one_is_refused():
    # BSIM4 gives a pfet's vds as source minus drain, so a saturated pfet reads as an nfet does
    figures, _ = post.saturation(saturation_text({(0.0, "xg2", "xmsrc1"): {"vds": 0.229, "vdsat": 0.139}}))
    assert figures["sat_margin2_v"] == pytest.approx(0.090)
    with pytest.raises(post.Refused):
        post.saturation(saturation_text({(0.0, "xg2", "xmsrc1"): {"vds": -0.229, "vdsat": 0.139}}))
    with pytest.raises(post.Refused):
        post.saturation(saturation_text({(0.35, "xb", "xmtail"): {"vds": -0.26}}))


def test_source_to_tail_takes_the_smaller_source_in_both_orders():
    first = saturation_text({(0.0, "xg3", "xmsrc1"): {"id": 42e-6}, (0.0, "xg3", "xmsrc2"): {"id": 43e-6}})
    second = saturation_text({(0.0, "xg3", "xmsrc1"): {"id": 43e-6}, (0.0, "xg3", "xmsrc2"): {"id": 42e-6}})
    for text in (first, second):
        figures, _ = post.saturation(text)
        assert figures["src_to_tail3"] == pytest.approx(1.05)
        assert figures["src_to_tail1"] == pytest.approx(0.525)


def test_source_to_tail_is_read_at_vcm():
    text = saturation_text({(0.35, "xb", "xmsrc1"): {"id": 10e-6}})
    figures, _ = post.saturation(text)
    assert figures["src_to_tail1"] == pytest.approx(0.525)


def test_repeated_reading_is_refused():
    text = saturation_text()
    line = next(line for line in text.splitlines() if "xg2.xmcn1" in line and "[vds]" in line)
    with pytest.raises(post.Refused, match="twice"):
        post.saturation(text.replace(line, line + "\n" + line, 1))


def test_wrong_device_type_is_refused():
    text = saturation_text().replace("xg2.xmcp1.msky130_fd_pr__pfet", "xg2.xmcp1.msky130_fd_pr__nfet")
    with pytest.raises(post.Refused):
        post.saturation(text)


def test_output_off_its_point_is_refused():
    with pytest.raises(post.Refused):
        post.saturation(saturation_text(outputs={(0.35, 3): VCM + 0.32}))


def test_missing_or_garbled_saturation_is_refused():
    text = saturation_text()
    missing = "\n".join(line for line in text.splitlines() if "xg3.xmin2" not in line)
    for bad in (missing,
                saturation_text(shifts=(-0.35, 0.0)),
                saturation_text(shifts=(-0.35, 0.35, 0.0, 0.35)),
                text.replace("output 0.35", "output 0.3"),
                text + "Error: no such vector\n",
                text.replace("[vdsat] = 1.0000000000e-01", "[vdsat] = nan", 1),
                text.replace("[id] = ", "[id] = x", 1),
                text + text.split("output 0.35")[1].split("output 0")[0],
                "@m.xb.xmtail.msky130_fd_pr__nfet_01v8[vds] = 0.5\n" + text,
                ""):
        with pytest.raises(post.Refused):
            post.saturation(bad)


def test_bias_legs_over_the_reference_current():
    changes = {(0.0, "xg3", "xmref"): {"id": 10e-6}, (0.0, "xg3", "xmtail"): {"id": 55e-6},
               (0.0, "xg3", "xmlg1"): {"id": 7e-6}, (0.0, "xg3", "xmrs"): {"id": 4.6e-6},
               (0.0, "xg3", "xmps"): {"id": 6.8e-6}, (0.35, "xg3", "xmref"): {"id": 20e-6}}
    figures, _ = post.saturation(saturation_text(changes))
    assert figures["tail3_over_ib"] == pytest.approx(5.5)
    assert figures["vbp_leg3_over_ib"] == pytest.approx(0.7)
    assert figures["nmos_replica3_over_ib"] == pytest.approx(0.46)
    assert figures["pmos_replica3_over_ib"] == pytest.approx(0.68)
    assert figures["tail1_over_ib"] == pytest.approx(40 / 21)


def test_bias_legs_leave_the_margins_to_the_signal_path():
    # a bias leg reads vds below vdsat by design (the replica's triode devices), and counts for no margin
    figures, _ = post.saturation(saturation_text({(0.0, "xg2", "xmps"): {"vds": 0.12, "vdsat": 0.1}}))
    assert figures["sat_margin_v"] == pytest.approx(0.4)


def test_missing_reference_current_is_refused():
    with pytest.raises(post.Refused):
        post.saturation(saturation_text({(0.0, "xb", "xmref"): {"id": 0.0}}))
    text = saturation_text()
    with pytest.raises(post.Refused):
        post.saturation("\n".join(line for line in text.splitlines() if "xb.xmref" not in line))


# BOOSTERS
def test_booster_margin_names_its_device_in_both_orders():
    first = {(-0.35, "xg3", "xmbns1"): {"vds": 0.15, "vdsat": 0.136},
             (0.35, "xb", "xmbpc1"): {"vds": 0.2, "vdsat": 0.1}}
    figures, places = post.boosters(post.read_saturation(saturation_text(first)))
    assert figures["booster_sat_margin3_v"] == pytest.approx(0.014)
    assert figures["booster_sat_margin1_v"] == pytest.approx(0.1)
    assert figures["booster_sat_margin2_v"] == pytest.approx(0.4)
    assert figures["booster_sat_margin_v"] == pytest.approx(0.014)
    assert places[0] == "least booster saturation margin: OTA 3 xmbns1 at vcm - 0.35 V"
    second = {(-0.35, "xg3", "xmbns1"): {"vds": 0.2, "vdsat": 0.1},
              (0.35, "xb", "xmbpc1"): {"vds": 0.15, "vdsat": 0.136}}
    figures, places = post.boosters(post.read_saturation(saturation_text(second)))
    assert figures["booster_sat_margin_v"] == pytest.approx(0.014)
    assert places[0] == "least booster saturation margin: OTA 1 xmbpc1 at vcm + 0.35 V"


def test_booster_device_in_triode_and_the_capacitors_left_out():
    figures, _ = post.boosters(post.read_saturation(saturation_text()))
    assert figures["booster_sat_margin_v"] == pytest.approx(0.4)
    text = saturation_text({(0.0, "xg2", "xmbns2"): {"vds": 0.12, "vdsat": 0.14}})
    figures, _ = post.boosters(post.read_saturation(text))
    assert figures["booster_sat_margin2_v"] == pytest.approx(-0.02)
    assert figures["booster_sat_margin_v"] == pytest.approx(-0.02)


def test_booster_output_margins_in_both_orders():
    first = {(0.35, "xg2", "xmbpm2"): {"vds": 0.3, "vdsat": 0.08},
             (-0.35, "xb", "xmbnm2"): {"vds": 0.25, "vdsat": 0.12}}
    figures, places = post.boosters(post.read_saturation(saturation_text(first)))
    assert figures["gbp_floor_margin_v"] == pytest.approx(0.22)
    assert figures["gbn_floor_margin_v"] == pytest.approx(0.13)
    assert figures["booster_floor_margin_v"] == pytest.approx(0.13)
    assert places[1] == "least booster output margin: gbn of OTA 1 at vcm - 0.35 V"
    second = {(0.35, "xg2", "xmbpm2"): {"vds": 0.25, "vdsat": 0.12},
              (-0.35, "xb", "xmbnm2"): {"vds": 0.3, "vdsat": 0.08}}
    figures, places = post.boosters(post.read_saturation(saturation_text(second)))
    assert figures["booster_floor_margin_v"] == pytest.approx(0.13)
    assert places[1] == "least booster output margin: gbp of OTA 2 at vcm + 0.35 V"


def test_booster_pfet_read_as_drain_minus_source_is_refused():
    text = saturation_text({(0.0, "xg3", "xmbnm2"): {"vds": -0.9, "vdsat": -0.12}})
    with pytest.raises(post.Refused):
        post.boosters(post.read_saturation(text))
    text = saturation_text().replace("xg3.xmbnm2.msky130_fd_pr__pfet", "xg3.xmbnm2.msky130_fd_pr__nfet")
    with pytest.raises(post.Refused):
        post.boosters(post.read_saturation(text))


def test_missing_booster_device_is_refused():
    text = "\n".join(line for line in saturation_text().splitlines() if "xg2.xmbpi2" not in line)
    with pytest.raises(post.Refused):
        post.boosters(post.read_saturation(text))


def booster_record(dips=None):
    """xmbpm2 and xmbnm2 of each OTA at 0.5 V vds and 0.1 V vdsat, but for dips of vds.

    dips maps (ota, output) to (vds at its lowest, time of the lowest).
    """
    columns = [TIME]
    for ota in (1, 2, 3):
        for output in post.BOOSTER_OUTPUTS:
            vds = np.full(len(TIME), 0.5)
            if (ota, output) in (dips or {}):
                low, at = dips[ota, output]
                vds = vds - (0.5 - low) * np.exp(-((TIME - at) / 20e-9) ** 2)
            columns += [vds, np.full(len(TIME), 0.1)]
    return np.column_stack(columns)


def test_booster_step_margin_in_both_orders(tmp_path):
    path = tmp_path / "booster_steps.dat"
    for dips, ota, output in (({(2, "gbn"): (0.18, 300e-9), (3, "gbp"): (0.25, 1.2e-6)}, 2, "gbn"),
                              ({(2, "gbn"): (0.25, 300e-9), (3, "gbp"): (0.18, 1.2e-6)}, 3, "gbp")):
        np.savetxt(path, booster_record(dips))
        figures, place = post.booster_steps(path)
        assert figures["booster_floor_step_v"] == pytest.approx(0.08, abs=1e-6)
        assert figures[f"{output}_floor_step{ota}_v"] == pytest.approx(0.08, abs=1e-6)
        assert figures["gbp_floor_step1_v"] == pytest.approx(0.4)
        assert place.startswith(f"least booster output margin in the steps: {output} of OTA {ota} at ")


def test_booster_output_on_its_rail_reads_below_zero(tmp_path):
    path = tmp_path / "booster_steps.dat"
    np.savetxt(path, booster_record({(1, "gbp"): (0.0, 250e-9)}))
    figures, _ = post.booster_steps(path)
    assert figures["booster_floor_step_v"] == pytest.approx(-0.1, abs=1e-6)


def test_missing_or_garbled_booster_steps_are_refused(tmp_path):
    path = tmp_path / "booster_steps.dat"
    with pytest.raises(post.Refused):
        post.booster_steps(path)
    record = booster_record()
    for bad in (record[:, :-1], record[:50], np.where(np.arange(len(TIME))[:, None] == 400, np.nan, record),
                record[::-1]):
        np.savetxt(path, bad)
        with pytest.raises(post.Refused):
            post.booster_steps(path)
    swapped = record.copy()
    swapped[:, 4] = -swapped[:, 4]     # OTA 1's xmbnm2 vdsat as drain minus source
    np.savetxt(path, swapped)
    with pytest.raises(post.Refused, match="xs1.xmbnm2"):
        post.booster_steps(path)


# LARGE STEPS
TIME = np.arange(0.0, 2.4e-6 + 1e-12, 0.5e-9)


def step_record(step, tau, start=200e-9, edge=2e-9, delay=0.0, vcm=VCM, drop=0.7):
    """Source falling linearly from start, and an output rising exponentially from start + delay."""
    source = vcm - drop * np.clip((TIME - start) / edge, 0.0, 1.0)
    elapsed = np.maximum(TIME - start - delay, 0.0)
    return source, vcm + step * (1 - np.exp(-elapsed / tau))


def expected_error(tau, delay=0.0):
    final = 1 - np.exp(-(TIME[-1] - 200e-9 - delay) / tau)
    return 100 * (final - (1 - np.exp(-(470e-9 - delay) / tau))) / final


def test_exponential_settling_gives_its_known_error():
    tau = 470e-9 / np.log(2000.0)              # 0.05% at 470 ns
    source, output = step_record(0.35, tau)
    error, step = post.step_error(TIME, source, output, VCM, 0.35)
    assert error == pytest.approx(0.05, rel=0.01)
    assert error == pytest.approx(expected_error(tau), rel=1e-3)
    assert step == pytest.approx(0.35, rel=1e-6)


def test_reading_starts_at_the_start_of_a_slow_edge():
    tau = 60e-9
    source, output = step_record(0.30, tau, edge=50e-9)
    error, _ = post.step_error(TIME, source, output, VCM, 0.30)
    assert error == pytest.approx(expected_error(tau), rel=1e-3)
    source, output = step_record(0.30, tau, edge=50e-9, delay=50e-9)
    later, _ = post.step_error(TIME, source, output, VCM, 0.30)
    assert later == pytest.approx(expected_error(tau, delay=50e-9), rel=1e-3)
    assert later > 2 * error


def test_falling_or_short_step_is_refused():
    source, output = step_record(-0.35, 50e-9)
    with pytest.raises(post.Refused, match="step of"):
        post.step_error(TIME, source, output, VCM, 0.35)
    source, output = step_record(0.175, 50e-9)
    with pytest.raises(post.Refused, match="step of"):
        post.step_error(TIME, source, output, VCM, 0.35)


def test_output_off_vcm_before_the_step_is_refused():
    source, output = step_record(0.35, 50e-9, vcm=VCM + 0.05)
    with pytest.raises(post.Refused):
        post.step_error(TIME, source + 0.0, output, VCM, 0.35)


def test_record_still_moving_is_refused():
    source, output = step_record(0.35, 50e-9)
    tail = 2e-3 * (1 - np.exp(-np.maximum(TIME - 200e-9, 0.0) / 2e-6))
    with pytest.raises(post.Refused, match="still moves"):
        post.step_error(TIME, source, output + tail, VCM, 0.35)


def test_settled_value_is_the_end_of_a_slowly_drifting_record():
    tau = 60e-9
    source, output = step_record(0.35, tau)
    slope = 0.8 * post.DRIFT_SHARE * 0.35 / post.SETTLED_WINDOW_S
    output = output + slope * np.maximum(TIME - 200e-9, 0.0)
    error, step = post.step_error(TIME, source, output, VCM, 0.35)
    settled = output[-1] - VCM
    expected = 100 * (settled - (output[TIME.searchsorted(670e-9)] - VCM)) / settled
    assert error == pytest.approx(expected, rel=1e-3)
    assert step == pytest.approx(settled, rel=1e-9)


def test_source_that_never_moves_is_refused():
    _, output = step_record(0.35, 50e-9)
    with pytest.raises(post.Refused):
        post.step_error(TIME, np.full(len(TIME), VCM), output, VCM, 0.35)


def write_steps(folder, taus):
    columns = [TIME, np.full(len(TIME), VCM)]
    for ota, tau in zip((1, 2, 3), taus):
        columns += step_record(DESIGN["step_v"][f"ota{ota}"], tau)
    np.savetxt(folder / "steps.dat", np.column_stack(columns))


def test_largest_step_error_in_any_order(tmp_path):
    taus = (50e-9, 70e-9, 60e-9)
    for order in ((0, 1, 2), (1, 2, 0), (2, 0, 1)):
        write_steps(tmp_path, [taus[k] for k in order])
        figures = post.steps(tmp_path / "steps.dat", DESIGN)
        errors = [figures[f"step{ota}_error_pct"] for ota in (1, 2, 3)]
        for ota, k in zip((1, 2, 3), order):
            assert figures[f"step{ota}_error_pct"] == pytest.approx(expected_error(taus[k]), rel=1e-3)
            assert figures[f"step{ota}_mv"] == pytest.approx(1000 * DESIGN["step_v"][f"ota{ota}"], rel=1e-6)
        assert figures["step_error_pct"] == max(errors)
        assert figures["step_error_pct"] == pytest.approx(expected_error(70e-9), rel=1e-3)


def test_missing_or_garbled_steps_are_refused(tmp_path):
    with pytest.raises(post.Refused):
        post.steps(tmp_path / "steps.dat", DESIGN)
    (tmp_path / "steps.dat").write_text("0 0.9 0.9\n" * 200)
    with pytest.raises(post.Refused):
        post.steps(tmp_path / "steps.dat", DESIGN)
    write_steps(tmp_path, (50e-9, 50e-9, 50e-9))
    text = (tmp_path / "steps.dat").read_text().splitlines()
    (tmp_path / "steps.dat").write_text("\n".join(text[:300] + ["1e-7 0.9 nan 0.9 0.9 0.9 0.9 0.9"] + text[300:]))
    with pytest.raises(post.Refused):
        post.steps(tmp_path / "steps.dat", DESIGN)


# WHOLE RUN
def test_whole_run_and_its_refusal(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, (50e-9, 70e-9, 60e-9))
    np.savetxt(tmp_path / "booster_steps.dat", booster_record({(1, "gbn"): (0.3, 400e-9)}))
    (tmp_path / "saturation.txt").write_text(saturation_text({(0.35, "xg2", "xmcp2"): {"vds": 0.2},
                                                              (0.0, "xg3", "xmbpm2"): {"vds": 0.3}}))
    figures, place = post.analyse(tmp_path, DESIGN)
    assert figures["sat_margin_v"] == pytest.approx(0.1)
    assert place.splitlines()[0].endswith("OTA 2 xmcp2 at vcm + 0.35 V")
    assert figures["step_error_pct"] == pytest.approx(expected_error(70e-9), rel=1e-3)
    assert figures["booster_sat_margin_v"] == pytest.approx(0.2)
    assert figures["booster_floor_margin_v"] == pytest.approx(0.2)
    assert figures["booster_floor_step_v"] == pytest.approx(0.2, abs=1e-6)
    assert place.splitlines()[1:] == ["least booster saturation margin: OTA 3 xmbpm2 at vcm + 0 V",
                                      "least booster output margin: gbp of OTA 3 at vcm + 0 V",
                                      "least booster output margin in the steps: gbn of OTA 1 at 0.400 us"]

    (tmp_path / "design.json").write_text(json.dumps(DESIGN))
    monkeypatch.setattr(post, "DESIGN_FILE", tmp_path / "design.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    assert "sat_margin_v = 0.1" in capsys.readouterr().out
    (tmp_path / "booster_steps.dat").unlink()
    assert post.main() == 2
    out = capsys.readouterr().out
    assert "ota refused" in out and "=" not in out
    (tmp_path / "saturation.txt").unlink()
    assert post.main() == 2
    assert "ota refused" in capsys.readouterr().out


# BOOSTER DEVICES OF THE CELL
def test_every_booster_device_is_read_with_its_type():
    root = Path(__file__).resolve().parent.parent
    cell = {}
    for line in (root / "spice" / "lecsa_ota.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xmb"):
            cell[fields[0]] = fields[1:6]
    assert sorted(cell) == sorted(post.BOOSTER_NFETS + post.BOOSTER_PFETS)
    for device, (drain, _, source, _, model) in cell.items():
        assert model.split("__")[1][:4] == ("pfet" if device in post.BOOSTER_PFETS else "nfet"), device
        assert (drain == source) == (device in post.MOS_CAPACITORS), device
    deck = (root / "benches" / "ota.sp").read_text()
    lists = {kind: set() for kind in ("nfet", "pfet")}
    for match in re.finditer(r"^\s*foreach device (.*)\n\s*print @m\.\{\$ota\}\.\{\$device\}\.msky130_fd_pr__(\w{4})", deck, re.M):
        lists[match.group(2)] |= set(match.group(1).split())
    assert set(post.BOOSTER_NFETS) <= lists["nfet"] and set(post.BOOSTER_PFETS) <= lists["pfet"]
