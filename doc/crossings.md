# Corner crossings

Each block's shortest bench was run once, outside CI, at five crossings of the specification's
ranges. The corners are in `crossings/lecsa_crossings.toml`, which includes `signoff/lecsa.toml`
and is kept out of `signoff/` so that CI does not run it.

| Crossing | Process | vdd | Temperature | res and cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 125 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 125 C | high |

The figures are printed by `make crossings` into `build/crossings/` and tabled by
`python3 crossings/summary.py`. In the first run every figure is from the schematic.

## Run on the boosted OTA

This is the design that CI signs: the output-side cascodes of every OTA are short (l=0.4) and
gain-boosted, each booster holding its cascode's source at the replica's middle node, and the
mirror-side cascodes keep their replica-biased gates. `make -j4 crossings` ran every bench of
the list, `booster` and `powerup` (at ss_hot_low and ff_cold_high) included, on commit a10c1fc on
2026-12-24 from an empty `build/crossings/`, and `python3 crossings/summary.py` wrote the
tables below. `settling` and `powerup` simulate the extracted integrator 3 inside the schematic
filter; every other figure is from the schematic.

Every row held at every crossing except the bias windows, which are judged at tt alone (as in
the runs below). `ota_gain_hot_low` is at least 88.5 dB (ss devices at 125 C and 1.62 V with
the passives low), every main OTA device stays saturated with 21.7 mV or more, the least
booster loop margin is 62.7 degrees (`booster_pm` at ss_cold_passives_low, OTA 1's NMOS-side
booster while its input pair is steered), the lowest gap margin 65.4 degrees
(`pm_gap_int3_cold_high` at ss_cold_passives_low, 60.6 on the unboosted replica OTA) and
`settling_int3` at most 0.052% (ss_hot_low). After a power-up from zero at ss_hot_low and
ff_cold_high the output offset is 0.48 and 0.85 mV, the bias currents 1.09 and 0.99 of their
design values and every boosted phase line lifted by 0.81 or more, so no booster held its
cascode off.

The `ota` bench's booster figures, which are printed and not rows, were read from one run of
`signoff sim crossings/lecsa_crossings.toml ota` at each crossing on the same commit: every
booster device keeps at least 14.7 mV of vds - vdsat at vcm and vcm ± 0.35 V (xmbnc1 of OTA 3,
ss devices at 125 C, 1.62 V, passives low), each booster output stays at least 0.213 V from
its rail at those points and 0.179 V over the large steps (gbp of OTA 3, ss_cold_passives_low).

`response` ran once at ff_hot_low, where the OTA currents are highest, on the same commit
(`signoff sim crossings/lecsa_crossings.toml response --corner ff_hot_low`, one ngspice thread,
in parallel with the crossing runs), with the extracted integrator 3:

| Row | Limit | ff_hot_low |
|---|---|---|
| Passband error against the fitted H(z), 0 to 40 kHz | at most 0.3 dB | 0.0096 dB |
| -3 dB frequency against its design value | within 3% | +0.005% (50.573 kHz) |
| Attenuation at 200 kHz | at least 30 dB | 39.92 dB |
| Output offset, whole-filter transient | within 20 mV | 0.37 mV |
| Supply current (judged at tt only) | at most 800 uA | 693.6 uA |

### Tables

#### bias

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| bias_ib1 | uA | 5.44961 | 7.14927 | 4.9493 | 4.89171 | 5.42372 |
| bias_ib2 | uA | 10.8943 | 14.2919 | 9.8962 | 9.78006 | 10.8441 |
| bias_ib3 | uA | 16.3359 | 21.4299 | 14.8417 | 14.6664 | 16.2624 |
| bias_spread | % | 0.361045 | 0.351004 | 0.278337 | 0.37037 | 0.262076 |
| bias_supply | uA | 38.2096 | 50.1279 | 34.8743 | 34.3164 | 38.1543 |
| bias_weak_inversion |  | 1.82545 | 1.85258 | 2.00867 | 1.92863 | 1.87068 |

#### booster

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| booster_pm | deg | 64.3858 | 68.6393 | 68.4029 | 62.6596 | 68.4658 |
| booster_pm_cold_high | deg | 68.2221 | 68.4029 | 68.4029 | 68.3708 | 67.0423 |
| booster_pm_hot_low | deg | 64.3858 | 68.6393 | 68.6393 | 66.1368 | 67.3333 |

#### clock

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| clock_delay_d | ns | 1.769 | 0.997 | 0.512 | 1.117 | 1.029 |
| clock_edge | ns | 1.351 | 0.943 | 0.59 | 1.007 | 0.812 |
| clock_nonoverlap_d | ns | 22.055 | 11.654 | 5.967 | 12.53 | 12.17 |
| clock_nonoverlap_max | ns | 23.831 | 12.738 | 6.488 | 13.666 | 13.235 |
| clock_nonoverlap_min | ns | 23.828 | 12.652 | 6.479 | 13.65 | 13.199 |

#### ota

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| ota_gain | dB | 95.7049 | 89.053 | 106.966 | 100.238 | 106.38 |
| ota_gain_hot_low | dB | 95.7049 | 89.053 | 89.053 | 88.5394 | 96.1975 |
| ota_noise | uV | 17.9233 | 17.5224 | 15.5353 | 15.6765 | 17.9694 |
| ota_pm | deg | 82.3289 | 80.4321 | 79.0684 | 77.9238 | 82.8196 |
| ota_pm1 | deg | 76.7214 | 73.7183 | 70.9577 | 68.5499 | 77.736 |
| ota_pm1_cold_high | deg | 74.0474 | 70.9577 | 70.9577 | 68.9204 | 75.5333 |
| ota_pm_cold_high | deg | 80.9924 | 79.0684 | 79.0684 | 78.0116 | 81.7694 |
| ota_sat_margin | V | 0.0547056 | 0.0325504 | 0.0404865 | 0.0340724 | 0.0577252 |
| ota_sat_margin_hot_low | V | 0.0547056 | 0.0325504 | 0.0325504 | 0.0217134 | 0.0570112 |
| ota_slew | V/us | 8.3664 | 13.2817 | 9.95223 | 9.42279 | 8.52204 |
| ota_slew_hot_low | V/us | 8.3664 | 13.2817 | 13.2817 | 13.6378 | 8.10936 |
| ota_step_settling | % | 0.000198622 | 2.67909e-05 | 7.13405e-05 | 0.000109037 | 0.000153589 |
| ota_step_settling_hot_low | % | 0.000198622 | 2.67909e-05 | 2.67909e-05 | 2.48128e-05 | 0.000201379 |
| ota_ugf | MHz | 7.79962 | 12.4044 | 13.2409 | 12.5697 | 8.0023 |
| ota_ugf1 | MHz | 7.62014 | 12.1974 | 12.9553 | 12.3818 | 7.77308 |
| ota_ugf1_hot_low | MHz | 7.62014 | 12.1974 | 12.1974 | 12.5664 | 7.37426 |
| ota_ugf_hot_low | MHz | 7.79962 | 12.4044 | 12.4044 | 12.6625 | 7.60746 |

#### powerup

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| powerup_boost |  | 0.833861, 0.859229, 0.828778, 0.831327 | not run | 0.817759, 0.842434, 0.813661, 0.808668 | not run | not run |
| powerup_drift | uV | -67.1585 | not run | -17.0774 | not run | not run |
| powerup_ib1 |  | 1.09041 | not run | 0.990129 | not run | not run |
| powerup_ib2 |  | 1.09006 | not run | 0.989949 | not run | not run |
| powerup_ib3 |  | 1.08979 | not run | 0.989806 | not run | not run |
| powerup_offset | mV | 0.480227 | not run | 0.851592 | not run | not run |

#### settling

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| settling_int3 | % | 0.0524664 | 0.0391314 | 0.000723113 | 0.000482599 | 0.0349791 |
| settling_int3_cold_high | % | 0.00144983 | 0.000723113 | 0.000723113 | 0.00072309 | 0.000483157 |
| settling_int3_hot_low | % | 0.0524664 | 0.0391314 | 0.0391314 | 0.00900233 | 0.0133075 |

#### stability

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| pm_gap_int1 | deg | 74.2805 | 72.4237 | 69.6734 | 67.5056 | 75.3304 |
| pm_gap_int1_cold_high | deg | 71.2856 | 69.6734 | 69.6734 | 67.5939 | 73.0055 |
| pm_gap_int2 | deg | 73.2731 | 71.1886 | 68.0482 | 66.2533 | 74.2175 |
| pm_gap_int2_cold_high | deg | 69.9073 | 68.0482 | 68.0482 | 65.9085 | 71.7529 |
| pm_gap_int3 | deg | 72.9892 | 70.8186 | 67.464 | 66.3777 | 73.6292 |
| pm_gap_int3_cold_high | deg | 69.4214 | 67.464 | 67.464 | 65.4285 | 71.2364 |
| pm_int1 | deg | 81.8934 | 79.9057 | 77.4174 | 76.4602 | 81.7985 |
| pm_int2 | deg | 97.194 | 93.986 | 88.9311 | 90.8625 | 93.627 |
| pm_int3 | deg | 72.9893 | 70.8188 | 67.4642 | 66.378 | 73.6293 |

#### startup

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| startup |  | 1.0, 1.0 | 1.0, 0.999999, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 |

#### switch

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| switch_ron | kohm | 1.7327 | 1.41612 | 0.608632 | 1.12464 | 1.02133 |

## First run, before the bias and OTA mends

This run was made on 2026-12-23 on commit 5d9779b, with the fixed 15 and 5 uA OTA benches, the
constant-gm ib2 and ib3 and the narrower OTA. Its misses were:

- `ota_gain` 44.1 dB at ss_hot_low and 44.3 dB at ff_hot_low (at least 70 dB), finding T2 of
  the design review.
- `ota_slew` 4.58 V/us at ss_hot_low and 4.74 V/us at ff_hot_passives_high (at least 5 V/us).
- `settling_int3` 0.203% at ss_hot_low (at most 0.1%).
- The bias rows judged at tt alone (`bias_ib1` to `bias_ib3`, `bias_supply`) lie outside their
  typical window at the hot crossings, as a constant-gm bias must. They are not requirements there.

The clock generator's non-overlap reached 23.9 ns at ss_hot_low against its 25 ns bound, and
the delayed-phase delay fell to 0.53 ns at ff_cold_high against 0.5 ns. Both were met.

### bias

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| bias_ib1 | uA | 5.44961 | 7.14927 | 4.9493 | 4.89171 | 5.42372 |
| bias_ib2 | uA | 16.3359 | 21.4299 | 14.8417 | 14.6664 | 16.2624 |
| bias_ib3 | uA | 16.3359 | 21.4299 | 14.8417 | 14.6664 | 16.2624 |
| bias_spread | % | 0.361045 | 0.351004 | 0.278337 | 0.37037 | 0.262076 |
| bias_supply | uA | 43.6512 | 57.266 | 39.8199 | 39.2027 | 43.5726 |
| bias_weak_inversion |  | 1.82545 | 1.85258 | 2.00867 | 1.92863 | 1.87068 |

### clock

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| clock_delay_d | ns | 1.768 | 0.997 | 0.533 | 1.117 | 1.026 |
| clock_edge | ns | 1.35 | 0.948 | 0.588 | 1.007 | 0.807 |
| clock_nonoverlap_d | ns | 22.171 | 11.853 | 5.558 | 12.628 | 11.97 |
| clock_nonoverlap_max | ns | 23.94 | 12.862 | 6.466 | 13.765 | 13.001 |
| clock_nonoverlap_min | ns | 23.94 | 12.851 | 6.091 | 13.745 | 12.996 |

### ota

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| ota_gain | dB | 44.0871 | 44.3455 | 78.8051 | 73.3512 | 73.2985 |
| ota_noise | uV | 16.7836 | 16.8604 | 14.2108 | 14.1436 | 16.7739 |
| ota_pm | deg | 80.2871 | 78.0239 | 77.0662 | 76.7523 | 80.4664 |
| ota_pm1 | deg | 70.1552 | 65.7823 | 62.3225 | 61.0185 | 70.7269 |
| ota_slew | V/us | 4.57713 | 5.72051 | 5.98154 | 5.75155 | 4.73728 |
| ota_ugf | MHz | 6.49552 | 8.25529 | 11.9596 | 11.2383 | 6.77552 |
| ota_ugf1 | MHz | 6.21472 | 7.81718 | 11.4681 | 10.778 | 6.48264 |

### settling

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| settling_int3 | % | 0.202881 | 0.0456258 | 0.000484263 | 0.0 | 0.0131079 |

### stability

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| pm_int1 | deg | 78.4025 | 75.1082 | 73.2473 | 72.8436 | 78.1249 |
| pm_int2 | deg | 92.0542 | 85.2799 | 83.3227 | 84.0468 | 91.4201 |
| pm_int3 | deg | 70.7525 | 66.7865 | 66.7488 | 66.4363 | 70.9016 |

### startup

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| startup |  | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 |

### switch

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| switch_ron | kohm | 1.93459 | 1.82843 | 0.658304 | 1.33765 | 1.23914 |

## Run on the replica-biased OTA

This was the design of commit 4422b02: both cascode gates of the OTA come from replica stacks of
7 um units, the folding sources are 192/2 and the mirror 36/2, and the `ota` bench judges each
OTA on its own current (OTA 1 on ib1, OTA 2 on ib2, OTA 3 on ib3), prints the saturation margin
of every main device over vcm ± 0.35 V and the error after each OTA's own largest step. `make
build/crossings/ota.log build/crossings/settling.log build/crossings/stability.log` ran the three
benches whose circuits changed at every crossing on commit 4422b02 on 2026-12-24, from an empty
`build/crossings/`, and `python3 crossings/summary.py` wrote the tables below. `bias`,
`switch`, `clock` and `startup` hold no OTA, their netlists did not change, and they were not
run again; their figures are those of the run on the self-cascode OTA below. `settling`
simulates the extracted integrator 3 inside the schematic filter; every other figure is from
the schematic.

Each crossing also runs the rows that carry signoff's `at` with its own process and passives,
so that `ota_sat_margin_hot_low` at ss_cold_passives_low is ss devices at 125 C and 1.62 V with
the passives low, where the constant-gm ib3 is highest (22.1 uA).

### Misses

- `ota_gain` 60.2 dB at ss_hot_low and 53.3 dB at ff_hot_low, and `ota_gain_hot_low` 52.2 to
  60.6 dB at every crossing, against 70 dB: OTA 3 on ib3 at 125 C and 1.62 V, findings V1 and V3
  of the design review, listed as `lecsa:spec:ota_gain_hot_low`.

Every other row held at every crossing. Every main device of the three OTAs stayed saturated:
the least margin is 10.9 mV, OTA 3's NMOS cascode at vcm - 0.35 V with ss devices at 125 C,
1.62 V and the passives low (`ota_sat_margin_hot_low` at ss_cold_passives_low, device read from
a rerun of `signoff sim crossings/lecsa_crossings.toml ota --corner ss_cold_passives_low`). The
largest step error is 0.0003% (`ota_step_settling`, at most 0.1%), the lowest `ota_slew` 7.64
V/us, `settling_int3` at most 0.055% (ss_hot_low) and the lowest gap margin 60.6 degrees
(`pm_gap_int3_cold_high` at ss_cold_passives_low, 62.6 degrees on the self-cascode OTA): the
wider folding sources and mirror load the folding nodes more.

#### ota

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| ota_gain | dB | 60.1832 | 53.279 | 71.3936 | 70.6288 | 70.2648 |
| ota_gain_hot_low | dB | 60.1832 | 53.279 | 53.279 | 52.2136 | 60.6404 |
| ota_noise | uV | 17.1182 | 16.8006 | 14.6985 | 14.4533 | 17.3029 |
| ota_pm | deg | 79.4367 | 76.7252 | 75.3788 | 74.7309 | 79.8003 |
| ota_pm1 | deg | 72.1562 | 67.8716 | 65.2793 | 63.7555 | 72.9493 |
| ota_pm1_cold_high | deg | 69.642 | 65.2793 | 65.2793 | 64.0595 | 70.7003 |
| ota_pm_cold_high | deg | 78.1623 | 75.3788 | 75.3788 | 74.6857 | 78.7156 |
| ota_sat_margin | V | 0.0519179 | 0.0202401 | 0.0436894 | 0.0339423 | 0.0500659 |
| ota_sat_margin_hot_low | V | 0.0519179 | 0.0202401 | 0.0202401 | 0.0108668 | 0.0487112 |
| ota_slew | V/us | 7.8532 | 12.5637 | 9.19944 | 8.82644 | 7.98653 |
| ota_slew_hot_low | V/us | 7.8532 | 12.5637 | 12.5637 | 12.9408 | 7.63552 |
| ota_step_settling | % | 0.000323105 | 6.11321e-05 | 0.00011559 | 0.000202452 | 0.000232167 |
| ota_step_settling_hot_low | % | 0.000323105 | 6.11321e-05 | 6.11321e-05 | 6.11083e-05 | 0.000316911 |
| ota_ugf | MHz | 7.54728 | 11.9957 | 12.6714 | 12.0967 | 7.7342 |
| ota_ugf1 | MHz | 7.24165 | 11.5695 | 12.1503 | 11.6066 | 7.40908 |
| ota_ugf1_hot_low | MHz | 7.24165 | 11.5695 | 11.5695 | 11.9167 | 7.01606 |
| ota_ugf_hot_low | MHz | 7.54728 | 11.9957 | 11.9957 | 12.2733 | 7.34158 |

#### settling

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| settling_int3 | % | 0.0546272 | 0.0393967 | 0.000723195 | 0.000482387 | 0.0350056 |
| settling_int3_cold_high | % | 0.00144959 | 0.000723195 | 0.000723195 | 0.000723158 | 0.000483185 |
| settling_int3_hot_low | % | 0.0546272 | 0.0393967 | 0.0393967 | 0.00900685 | 0.012604 |

#### stability

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| pm_gap_int1 | deg | 69.4556 | 66.5651 | 64.0342 | 62.7264 | 70.2237 |
| pm_gap_int1_cold_high | deg | 66.7696 | 64.0342 | 64.0342 | 62.7705 | 67.9409 |
| pm_gap_int2 | deg | 68.1033 | 64.8017 | 62.2751 | 61.5636 | 68.6204 |
| pm_gap_int2_cold_high | deg | 65.4771 | 62.2751 | 62.2751 | 61.1324 | 66.5538 |
| pm_gap_int3 | deg | 67.7719 | 64.3007 | 61.6879 | 61.7071 | 67.9058 |
| pm_gap_int3_cold_high | deg | 65.0819 | 61.6879 | 61.6879 | 60.634 | 66.0778 |
| pm_int1 | deg | 78.3267 | 75.6217 | 73.1339 | 72.5854 | 78.1884 |
| pm_int2 | deg | 94.1694 | 90.6295 | 85.7763 | 87.8964 | 90.9401 |
| pm_int3 | deg | 67.7721 | 64.301 | 61.6882 | 61.7073 | 67.9059 |

### Power-up and the whole filter at ff_hot_low

The OTA currents are highest at ff_hot_low, so `powerup` and `response` ran once there on
commit 4422b02 (`signoff sim crossings/lecsa_crossings.toml powerup --corner ff_hot_low` and
`... response --corner ff_hot_low`, 2026-12-24, in parallel with the crossing runs above;
`response` took about 14 minutes of wall time on one ngspice thread), with the extracted
integrator 3 in the filter. Every row was met:

| Row | Limit | ff_hot_low |
|---|---|---|
| Passband error against the fitted H(z), 0 to 40 kHz | at most 0.3 dB | 0.0164 dB |
| -3 dB frequency against its design value | within 3% | -0.049% (50.546 kHz) |
| Attenuation at 200 kHz | at least 30 dB | 39.94 dB |
| Output offset, whole-filter transient | within 20 mV | 0.16 mV |
| Supply current (judged at tt only) | at most 800 uA | 640.8 uA |
| Power-up output offset | within 20 mV | -0.08 mV |
| Power-up drift | within 1000 uV | -49.0 uV |
| Power-up currents, shares of the design currents ib1 / ib2 / ib3 | at least 0.5 | 1.43 / 1.43 / 1.43 |
| Power-up lift of the boosted phase lines | at least 0.6 | 0.776 |

The supply at ff_hot_low rose from 612.8 to 640.8 uA with the replica legs.

## Run on the self-cascode OTA

This was the design of commit 56dfbab: ib1, ib2 and ib3 are two, four and six units of the
constant-gm core (5, 10 and 15 uA at tt), the OTA tail runs at 5.6 times its reference with its
NMOS cascodes biased from a self-cascode, OTA 1 has a 3 pF load and the signal switch a 100 fF
bootstrap capacitor. `make -j4 crossings` ran every bench at every crossing on commit 56dfbab on
2026-12-24, from an empty `build/`, and `python3 crossings/summary.py` wrote the tables below.
`settling` simulates the extracted integrator 3 inside the schematic filter; every other figure
is from the schematic (`stability` splits the OTAs from their networks and so simulates
integrator 3's schematic).

Each crossing also runs the rows that carry signoff's `at` (`*_hot_low` at 125 C and 1.62 V,
`*_cold_high` at -40 C and 1.98 V) with its own process and passives, so their columns repeat
the crossing that they name.

After this run the whole-filter and integrator decks moved to ngspice's KLU solver, `strays`
was cut to a 60-period record and the `ota_offset` deck's bias guard was set to the new ib2
(`doc/failures/ci-time-two-cores.md`, `doc/failures/ota-offset-bias-guard.md`). The circuits
did not change, and the crossings were not run again.

### Misses

- `ota_gain` 64.5 dB at ss_hot_low and 56.3 dB at ff_hot_low, and `ota_gain_hot_low` 56.3 to
  64.5 dB at every crossing, against 70 dB: finding U4 of the design review, listed as
  `lecsa:spec:ota_gain_hot_low` (`doc/failures/ota-hot-low-supply.md`).
- The bias rows judged at tt alone lie outside their typical windows at ff_hot_low (ib1 7.15,
  ib2 14.29, ib3 21.43 uA, bias supply 50.1 uA), as the current of a constant-gm core that
  follows absolute temperature must. They are recorded and are not requirements there; every
  OTA row that they feed holds.

Every other row held at every crossing: the lowest `ota_slew` is 7.81 V/us, `ota_ugf` 7.46 MHz
and `ota_ugf1` 7.13 MHz (ff_hot_passives_high with its `hot_low` rows), `settling_int3` is at
most 0.052% (ss_hot_low), the lowest gap margin is 62.6 degrees (`pm_gap_int3_cold_high` at
ss_cold_passives_low) and the clock generator's delayed-phase delay is 0.512 ns at ff_cold_high
against its 0.5 ns bound.


#### bias

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| bias_ib1 | uA | 5.44961 | 7.14927 | 4.9493 | 4.89171 | 5.42372 |
| bias_ib2 | uA | 10.8943 | 14.2919 | 9.8962 | 9.78006 | 10.8441 |
| bias_ib3 | uA | 16.3359 | 21.4299 | 14.8417 | 14.6664 | 16.2624 |
| bias_spread | % | 0.361045 | 0.351004 | 0.278337 | 0.37037 | 0.262076 |
| bias_supply | uA | 38.2096 | 50.1279 | 34.8743 | 34.3164 | 38.1543 |
| bias_weak_inversion |  | 1.82545 | 1.85258 | 2.00867 | 1.92863 | 1.87068 |

#### clock

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| clock_delay_d | ns | 1.769 | 0.997 | 0.512 | 1.117 | 1.029 |
| clock_edge | ns | 1.351 | 0.943 | 0.59 | 1.007 | 0.812 |
| clock_nonoverlap_d | ns | 22.055 | 11.654 | 5.967 | 12.53 | 12.17 |
| clock_nonoverlap_max | ns | 23.831 | 12.738 | 6.488 | 13.666 | 13.235 |
| clock_nonoverlap_min | ns | 23.828 | 12.652 | 6.479 | 13.65 | 13.199 |

#### ota

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| ota_gain | dB | 64.5053 | 56.332 | 75.9309 | 73.1447 | 73.6565 |
| ota_gain_hot_low | dB | 64.5053 | 56.332 | 56.332 | 57.057 | 63.6745 |
| ota_noise | uV | 17.7964 | 17.126 | 15.2088 | 15.2176 | 17.6605 |
| ota_pm | deg | 80.1644 | 77.297 | 76.3197 | 75.9931 | 80.3178 |
| ota_pm1 | deg | 73.4327 | 68.7318 | 66.6516 | 65.8348 | 73.6839 |
| ota_pm1_cold_high | deg | 71.25 | 66.6516 | 66.6516 | 66.1182 | 71.7826 |
| ota_pm_cold_high | deg | 79.1353 | 76.3197 | 76.3197 | 75.9236 | 79.4745 |
| ota_slew | V/us | 8.04457 | 13.0565 | 9.45414 | 9.13228 | 8.13019 |
| ota_slew_hot_low | V/us | 8.04457 | 13.0565 | 13.0565 | 13.3924 | 7.8124 |
| ota_ugf | MHz | 7.64667 | 12.1947 | 12.8266 | 12.102 | 7.85723 |
| ota_ugf1 | MHz | 7.33087 | 11.7736 | 12.2677 | 11.568 | 7.53167 |
| ota_ugf1_hot_low | MHz | 7.33087 | 11.7736 | 11.7736 | 12.0852 | 7.12696 |
| ota_ugf_hot_low | MHz | 7.64667 | 12.1947 | 12.1947 | 12.4395 | 7.46228 |

#### settling

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| settling_int3 | % | 0.0522406 | 0.0393925 | 0.000723158 | 0.000482262 | 0.0352428 |
| settling_int3_cold_high | % | 0.00169111 | 0.000723158 | 0.000723158 | 0.000723094 | 0.00048317 |
| settling_int3_hot_low | % | 0.0522406 | 0.0393925 | 0.0393925 | 0.00900527 | 0.0135539 |

#### stability

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| pm_gap_int1 | deg | 70.821 | 67.3704 | 65.3115 | 64.5599 | 70.9891 |
| pm_gap_int1_cold_high | deg | 68.4525 | 65.3115 | 65.3115 | 64.7116 | 69.0462 |
| pm_gap_int2 | deg | 69.3759 | 65.5844 | 63.7252 | 63.4012 | 69.4075 |
| pm_gap_int2_cold_high | deg | 67.2802 | 63.7252 | 63.7252 | 63.1414 | 67.8147 |
| pm_gap_int3 | deg | 68.8368 | 64.9743 | 63.1554 | 63.4051 | 68.6509 |
| pm_gap_int3_cold_high | deg | 66.8653 | 63.1554 | 63.1554 | 62.5511 | 67.3949 |
| pm_int1 | deg | 79.3173 | 76.3138 | 74.141 | 73.9409 | 78.8262 |
| pm_int2 | deg | 95.0227 | 91.2152 | 86.5625 | 88.8144 | 91.4609 |
| pm_int3 | deg | 68.8369 | 64.9746 | 63.1557 | 63.4053 | 68.6511 |

#### startup

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| startup |  | 1.0, 1.0 | 1.0, 0.999999, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 |

#### switch

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| switch_ron | kohm | 1.7327 | 1.41612 | 0.608632 | 1.12464 | 1.02133 |

### Whole filter at the hot crossings

`settling_int3` is largest at ss_hot_low and the OTA currents highest at ff_hot_low, so
`response` ran once at each, on commit 56dfbab (`signoff sim crossings/lecsa_crossings.toml
response --corner ss_hot_low`, and `--corner ff_hot_low` in a copy of the checkout, 2026-12-24,
about 29 minutes of wall time each on one ngspice thread, with other runs sharing the machine),
with the extracted integrator 3 in the filter. Every whole-filter row of the bench was met:

| Row | Limit | ss_hot_low | ff_hot_low |
|---|---|---|---|
| Passband error against the fitted H(z), 0 to 40 kHz | at most 0.3 dB | 0.0114 dB | 0.0149 dB |
| -3 dB frequency against its design value | within 3% | -0.016% (50.563 kHz) | -0.031% |
| Attenuation at 200 kHz | at least 30 dB | 40.02 dB | 39.93 dB |
| Output offset, whole-filter transient | within 20 mV | 0.21 mV | 0.22 mV |
| Supply current (judged at tt only) | at most 800 uA | 465.9 uA | 612.8 uA |

The idle drift over the window was -1.0 uV at ss_hot_low. The passband error at ss_hot_low
fell from 0.021 dB on the flat-share bias to 0.011 dB.

## Second run, on the flat-share bias

This was the design of 2026-12-23: the flat-share ib2 and ib3, the wider OTA, the 3 pF load at
OTA 2 and the 2.18 pF load at OTA 1. `make crossings` ran on 2026-12-23; `bias`, `switch`,
`clock` and `startup` on commit ceef025, and `ota`, `stability` and `settling` again on commit
f7f4caf after OTA 1's load changed. None of the first four benches holds integrator 1, and
their netlists are the same on both commits. `settling` simulates the extracted integrator 3
inside the schematic filter; every other figure is from the schematic (`stability` splits the
OTAs from their networks and so simulates integrator 3's schematic).

Commands: `make -j7 crossings`, then `make build/crossings/ota.log build/crossings/stability.log
build/crossings/settling.log` after the change, and `python3 crossings/summary.py` for the
tables below.

### Misses

- `settling_int3`: 0.90% at ss_hot_low, 0.20% at ss_cold_passives_low and 0.23% at
  ff_hot_passives_high (at most 0.1%). The first run gave 0.20%, 0.0% and 0.013%. At the hot
  crossings the flat share of ib2 and ib3 falls while the weak-inversion gm per current falls
  with temperature; `doc/failures/int3-settling-hot-crossing.md` has the waveforms and one
  attempt. Listed in `signoff/pending`.
- `ota_slew`: 4.26 V/us at ss_hot_low and 3.94 V/us at ff_hot_passives_high (at least 5), and
  `ota_ugf` 5.86 MHz at ff_hot_passives_high (at least 6), from the same fall of ib3. Listed.
- `ota_gain` 67.0 dB at ss_hot_low and 63.5 dB at ff_hot_low, and `ota_gain_hot_low` (which
  runs at 125 C and 1.62 V at every crossing) 62.7 to 67.0 dB, against 70 dB: finding T2 of
  the design review, listed as `lecsa:spec:ota_gain_hot_low`.
- `pm_gap_int1`: 58.8 deg at ff_cold_high and 57.7 deg at ss_cold_passives_low (at least 60);
  `doc/failures/int1-gap-margin.md`. Listed.
- The bias rows: `bias_ib2` and `bias_ib3` lie outside 13.5 to 16.5 uA at four crossings (11.8,
  17.8, 19.6 and 10.7 uA), `bias_ib1` is 7.15 uA at ff_hot_low (the constant-gm core follows
  absolute temperature, and its window is the typical one), and `bias_supply` is 45.5 to 52.2
  uA at three crossings against 42. Listed.

The clock generator, the switches and the start-up held at every crossing. `pm_gap_int2`,
`pm_gap_int3` and the margins in the phases are 62.8 degrees or more.


#### bias

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| bias_ib1 | uA | 5.44961 | 7.14927 | 4.9493 | 4.89171 | 5.42372 |
| bias_ib2 | uA | 11.8059 | 14.4491 | 17.7697 | 19.5676 | 10.6634 |
| bias_ib3 | uA | 11.8059 | 14.4491 | 17.7697 | 19.5676 | 10.6634 |
| bias_spread | % | 1.12503 | 1.04706 | 1.31206 | 1.31191 | 1.0974 |
| bias_supply | uA | 36.3697 | 45.4521 | 48.5606 | 52.2345 | 33.9441 |
| bias_weak_inversion |  | 1.82545 | 1.85258 | 2.00867 | 1.92863 | 1.87068 |

#### clock

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| clock_delay_d | ns | 1.768 | 0.997 | 0.533 | 1.117 | 1.026 |
| clock_edge | ns | 1.35 | 0.948 | 0.588 | 1.007 | 0.807 |
| clock_nonoverlap_d | ns | 22.171 | 11.853 | 5.558 | 12.628 | 11.97 |
| clock_nonoverlap_max | ns | 23.94 | 12.862 | 6.466 | 13.765 | 13.001 |
| clock_nonoverlap_min | ns | 23.94 | 12.851 | 6.091 | 13.745 | 12.996 |

#### ota

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| ota_gain | dB | 66.9536 | 63.4953 | 75.9023 | 71.9798 | 72.1688 |
| ota_gain_hot_low | dB | 66.9536 | 63.4953 | 63.4953 | 62.7403 | 66.762 |
| ota_noise | uV | 18.059 | 17.5654 | 14.6418 | 14.6343 | 18.3037 |
| ota_pm | deg | 80.1623 | 77.4197 | 75.7383 | 75.5047 | 80.4659 |
| ota_pm1 | deg | 70.3208 | 64.9787 | 62.3675 | 61.2366 | 70.7599 |
| ota_slew | V/us | 4.25909 | 6.4781 | 8.23266 | 8.81284 | 3.93912 |
| ota_ugf | MHz | 6.18836 | 9.39537 | 16.1463 | 16.4286 | 5.85563 |
| ota_ugf1 | MHz | 6.45231 | 10.4202 | 10.8687 | 10.1357 | 6.67614 |

#### settling

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| settling_int3 | % | 0.900024 | 0.0395654 | 0.000723043 | 0.195604 | 0.233448 |

#### stability

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| pm_gap_int1 | deg | 65.3024 | 61.4505 | 58.7512 | 57.6572 | 65.6979 |
| pm_gap_int2 | deg | 69.1921 | 65.6501 | 62.9036 | 62.8327 | 69.5713 |
| pm_gap_int3 | deg | 69.2733 | 65.7108 | 62.9696 | 62.9 | 69.6499 |
| pm_int1 | deg | 76.2281 | 72.7114 | 70.0898 | 69.637 | 75.8889 |
| pm_int2 | deg | 92.7425 | 89.1382 | 86.4507 | 86.7272 | 90.5515 |
| pm_int3 | deg | 69.2734 | 65.7109 | 62.9698 | 62.9002 | 69.65 |

#### startup

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| startup |  | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 |

#### switch

| Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| switch_ron | kohm | 1.93459 | 1.82843 | 0.658304 | 1.33765 | 1.23914 |

### Whole filter at the worst crossing

The worst crossing is ss_hot_low, where `settling_int3` misses by the most. `response` ran
there once, on commit f7f4caf (`signoff sim crossings/lecsa_crossings.toml response --corner
ss_hot_low`, 2026-12-23, 37.6 CPU minutes of one ngspice thread), with the extracted integrator 3
in the filter. Every whole-filter row of the bench was met:

| Row | Limit | ss_hot_low |
|---|---|---|
| Passband error against the fitted H(z), 0 to 40 kHz | at most 0.3 dB | 0.021 dB |
| -3 dB frequency against its design value | within 3% | +0.010% (50.576 kHz) |
| Attenuation at 200 kHz | at least 30 dB | 40.04 dB |
| Output offset, whole-filter transient | within 20 mV | 0.14 mV |
| Supply current (judged at tt only) | at most 800 uA | 310.4 uA |

The idle drift over the window was -1.1 uV. So the settling miss at this crossing does not
take the response out of its limits, though the passband error is larger than at the three
corners of CI (README, Results). How much of it comes from the settling was not measured.
