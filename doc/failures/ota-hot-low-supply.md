# OTA gain at 125 C and 1.62 V

## Cause

At 125 C with a 1.62 V supply (ss with res and cap high, and ff with res and cap low) the DC gain over vcm ± 0.35 V fell to 44 dB, while the gain at vcm stayed near 77 dB. The output range is 0.46 V to 1.16 V there. On the NMOS side the mirror needs 0.31 V of saturation when hot (gm/ID 5.8) and the cascode 0.11 V, and the strong-inversion diode that makes the NMOS cascode bias rises from 1.09 V at tt to 1.15 V, so the cascode leaves saturation at the bottom of the range. On the PMOS side the folding source and the cascode together need 0.31 V of the 0.46 V, so the cascode has 0.17 V at the top of the range.

Two early attempts did not hold. A wider mirror (24/4) with a flatter cascode bias (1/6 diode) gave 61 dB at 125 C, but the mirror pole fell so that the 5 uA, 3 pF phase margin dropped to 60 degrees and the gain at the locked corners fell to 70 to 72 dB. A shorter mirror (12/2 or 20/2.4) lifted the low end to 55 to 62 dB, but its flicker noise took the input-referred noise to 17 to 21 uVrms, and the PMOS end still stayed near 58 dB.

## Second round

The bench now runs on `lecsa_bias`, whose ib2 at 125 C is nearly flat instead of 1.46 times its typical value, and the OTA is 1.27 times wider for the slew rate at ss_cold. The bench's vcm is a corner parameter, so the crossing is run with vcm = 0.81 V, the mid-supply value that the filter's reference gives at 1.62 V. With the corner's own vcm (0.9 V at tt, 0.99 V at ff_hot) the range would reach 1.25 and 1.34 V, and the gain reads 46.0 and 31.4 dB.

Each attempt below was run as `ota` at the three corners and at the three crossings (`signoff sim`, or ngspice operating points and a 1 Hz AC point on the decks that it wrote, 2026-12-23). Gains are the worst over the output range.

| Change | Gain at 125 C, 1.62 V (tt, ss, ff) | Other figure | Outcome |
|---|---|---|---|
| Mirror 40/4 | 52.6, 53.4, 51.0 dB | OTA 1 margin 60.4 degrees at ff_hot, slew 4.99 V/us at ss_cold | dropped |
| Mirror 20/2 | 49.0, 49.9, 47.5 dB | noise 19.4 uVrms at ff_hot | dropped |
| Mirror 20/2, NMOS cascode diode 1/4 | 59.9, 61.9, 56.6 dB | gain 64.8 dB at ff_hot | dropped |
| Mirror 30/2, diode 1/6, PMOS cascode diode 2/3 | 65.2, 66.2, 63.5 dB | gain 70.2 dB at ss_cold, the folding source near the edge of saturation at the top | dropped, 0.2 dB of margin |
| Folding sources 200/2 | 63.8, 65.5, 61.1 dB | gain 68.3 dB at ff_hot (lower output resistance) | dropped |
| PMOS cascodes 80/1 or 150/0.7 | down to 55.7 dB at ff | gain 68.8 dB at ss_cold with 80/1 | dropped |

We kept a 30/2 mirror, a 1/6 NMOS cascode diode, 160/2 folding sources fed 4 to 8% above the tail, 150/1 PMOS cascodes and a 2/3.2 PMOS cascode diode. The bottom of the range, set by the NMOS end, now reads 67.4 to 69.6 dB at the crossings.

## Third round: cascode bias

The NMOS cascode gate now comes from a self-cascode. The diode xmdnc (3.6/1) copies a cascode at its own current density (0.5 to 0.8 uA/um, gm/ID 16 to 22) and sits on the triode device xmtnc (0.42/2, the mirror's length), fed by xmlg3 (5/2, 0.16 ib). The mirror's drains sit at 0.21 to 0.27 V at tt, ss_cold, ff_hot and 125 C with 1.62 V, where the 1/6 diode held them at 0.18 to 0.23 V. The vbp leg is smaller (xmlg1 7/1 and xmdp 18/2 in place of 8.6/1 and 22.4/2). By width xmlg1 carries 7/10.2 = 0.69 ib, and an operating point at tt gave 0.68 ib; the 0.49 ib first written here was wrong. The three legs drew about 1.05 ib, not the 0.78 ib first written, and the folding sources reached 10.3% above the tail at ff, 125 C and 1.62 V. The PMOS cascode keeps its 2/3.2 diode.

The figures below are the worst gain over the range from `signoff sim signoff/lecsa.toml ota --corner X` and `signoff sim crossings/lecsa_crossings.toml ota --corner C` (2026-12-24), before and after the change.

| Run | Before (dB) | After (dB) |
|---|---|---|
| tt | 74.3 | 75.2 |
| ss_cold | 72.2 | 73.1 |
| ff_hot | 72.9 | 73.6 |
| 125 C, 1.62 V at tt (`ota_gain_hot_low`) | 65.7 | 66.2 |
| 125 C, 1.62 V at ss, which is ss_hot_low | 67.0 | 67.6 |
| 125 C, 1.62 V at ff, which is ff_hot_low | 63.5 | 63.7 |
| ff_cold_high | 75.9 | 76.6 |
| ss_cold_passives_low | 72.0 | 72.7 |
| ff_hot_passives_high | 72.2 | 73.2 |

The other rows of the same runs hold. ugf1 at ss_cold stays at 6.15 MHz, the lowest pm1 rose from 61.2 to 61.8 degrees (ss_cold_passives_low), and the noise rose by about 1.5% to at most 18.6 uVrms (ff_hot_passives_high). The slew rate is unchanged. `signoff sim signoff/lecsa.toml ota_offset --corner tt --samples 30` gave 0.96 and 0.83 mV of offset sigma (0.95 and 0.90 mV before).

### What bounds the gain

Ideal sources on both cascode gates of `lecsa_ota`, stepped by 20 mV in copies of the `ota` deck with the bias block in place, gave at best 67.1, 67.9 and 65.7 dB over the range at 125 C and 1.62 V (tt, ss, ff). No cascode bias can reach 70 dB there with the present main devices. At the top of the range the folding source and the PMOS cascode share 0.46 V, and the gain is best with about 0.25 V on the folding source at every corner at 1.62 V, cold or hot, because the saturation voltages of both devices change alike with temperature. A bias that follows the saturation voltage (a diode or a self-cascode) moves the folding source by about 0.1 V from -40 to 125 C, so the 2/3.2 diode leaves the folding source 0.01 to 0.03 V above the best split when hot and 0.07 V below it at ss_cold.

We also resized the main PMOS devices, each size with an ideal source on the PMOS cascode gate at its best value, and read the gain at the top of the range at ff with 125 C and 1.62 V. We dropped every size:

- Folding sources of 240/2 to 480/4 with cascodes of 150/1 to 225/1.5 gave 66.1 to 69.9 dB. With the old cascode bias, 240/2 sources alone took the OTA 1 margin to 58.8 degrees at ss_cold_passives_low, and 320/2 sources with 225/1 cascodes to 54.2 degrees at ff_cold_high.
- Sources of 120/1.5 to 200/2.5 with cascodes of 100/1 to 200/1.2 gave 63.3 to 67.7 dB.

### PMOS self-cascode

An 8/1 replica of the PMOS cascode in its own n-well over a 1.15/2 triode device in place of the diode gave the folding sources the same 0.175 V at ss_cold and 0.28 V at ff with 125 C and 1.62 V as the diode. At OTA 1's 5 uA the folding sources sat at 0.117 V instead of 0.127 V, and ugf1 at ss_cold fell from 6.15 to 5.98 MHz. The sizes that came within 3 mV of 0.127 V there left the folding source 0.01 to 0.02 V higher than the diode does at the hot crossing, so the diode stays.

### Bias block with constant gm

A constant-gm bias block makes each OTA's current follow absolute temperature over the poly resistor. We took that current as 14.6 to 23.4 uA at tt, 0.67 times as much at ss and -40 C, 1.5 times at ff and 125 C, and in proportion to absolute temperature at the other corners, and ran the OTA with the changes above on an ideal current in copies of the `ota` deck (2026-12-24).

| Corner | Current (uA) | Worst gain (dB) |
|---|---|---|
| ss, -40 C, 1.62 V | 9 and 15.7 | 73.0 and 73.1 |
| tt, 27 C, 1.8 V | 14.6 and 23.4 | 75.2 and 74.4 |
| ff, 125 C, 1.98 V | 22 and 36 | 73.2 and 67.2 |
| ff, -40 C, 1.98 V | 12.9 and 20.6 | 75.8 and 76.9 |
| tt, 125 C, 1.62 V | 19.4 and 31 | 57.7 and 43.4 |
| ss, 125 C, 1.62 V | 16.7 and 26.7 | 62.5 and 48.0 |
| ff, 125 C, 1.62 V | 22 and 35 | 52.6 and 40.7 |

More current when hot raises both saturation voltages at the top of the range. With an ideal source on the PMOS cascode gate, the best gain at the top of the range at 125 C and 1.62 V was 59.6 dB at 22 uA and 49.4 dB at 36 uA, and at ff, 125 C and 1.98 V it was 69.1 dB at 36 uA, below the 70 dB of `ota_gain` at ff_hot.

## Fourth round: on the constant-gm bias

`lecsa_bias` now gives ib1, ib2 and ib3 from its constant-gm core, and the tail runs at 5.6
times its reference current (the slew at ss_cold), so each OTA draws about 1.2 to 1.5 times
its typical current when hot. With the NMOS self-cascode and the 2/3.2 PMOS cascode diode,
`signoff sim signoff/lecsa.toml ota --corner X` (2026-12-24) gave `ota_gain_hot_low` 61.4,
64.5 and 56.3 dB at tt, ss and ff, with `ota_gain` met at the three corners (74 to 75 dB at
tt, 72 to 73 at ss_cold and ff_hot).

We stepped the length of the PMOS cascode diode xmdpc in copies of the `ota` deck with the
bias block in place (ngspice operating points and a 1 Hz AC point, 2026-12-24):

| xmdpc | 125 C, 1.62 V (tt, ss, ff) | ss_cold | Outcome |
|---|---|---|---|
| 2/3.2 (kept) | 61.4, 64.5, 56.3 dB | met | kept |
| 2/2.4 | 63.4, 64.7, 61.2 dB | 68.2 dB against 70 | dropped: fails a met row |
| 2/4.2 and 2/5.5 | lower than 2/3.2 at each corner | | dropped |

A shorter diode moves the folding source towards its best split when hot, and away from it
at ss_cold, where the margin of `ota_gain` goes. The ideal sources above bound the gain at
65.7 to 67.9 dB on the earlier, smaller currents, and with an ideal source on the PMOS cascode
gate the best gain fell to 59.6 dB at 22 uA (previous section), so more current when hot
lowers the bound.

## Status before the fifth round

Not closed, and out of reach by the bound above. `ota_gain_hot_low` reads 61.4, 64.5 and
56.3 dB at tt, ss and ff against 70 dB on the constant-gm bias; the same figures are `ota_gain`
at the ss_hot_low and ff_hot_low crossings. `ota_gain` is met at the three corners. Closing
the row needs less swing at 1.62 V from the synthesis, or gain boosting of the PMOS cascodes.

## Fifth round: each OTA on its own current

The rows above were read on OTA 2's current, ib2, into OTA 3's 8.73 pF load. OTA 3 runs on
ib3, 1.5 times as much, and at the edges of the range the gain falls as the current rises.
Copies of the `ota` deck with each OTA on its own bias output (ngspice operating points and a
1 Hz AC point, `signoff sim` at the three corners, at 125 C and 1.62 V, at -40 C and 1.98 V and
at the two crossings with the passives swapped, 2026-12-24) gave back the rows' figures on ib2
and read OTA 3 at 48.8, 53.3 and 44.1 dB at 125 C and 1.62 V (tt, ss, ff) and 70.7 dB at
ff_hot. There the PMOS cascode was in triode at the top of the range (vds 0.109 V against a
saturation voltage of 0.150 V) and the NMOS cascode at the bottom (0.128 against 0.146 V),
while the folding source and the mirror kept 0.13 and 0.11 V of margin. The recorded misses of
`ota_gain_hot_low` (61.4, 64.5 and 56.3 dB) understated the fault.

Both cascode gates now come from replica stacks of units at least 7 um wide: a cascode unit at
the cascode's current density over units of the folding source's or mirror's length in triode,
whose middle node follows that device's saturation voltage. The table gives each attempt on the
same runs. Margins are vds minus vdsat of every main device of the three OTAs over vcm ± 0.35 V.

| Change | Worst gain at tt, ss_cold, ff_hot (dB) | OTA 3 at 125 C, 1.62 V, tt and ff (dB) | Least margin | Outcome |
|---|---|---|---|---|
| Before (diode and narrow self-cascode) | 74.3, 72.5, 70.7 | 48.8, 44.1 | -41 mV, PMOS cascode | the fault |
| NMOS replica over two 7/2 units, PMOS over 16/2 | 55.3, 56.2, 54.1 | 50.2, 49.1 | -83 mV, mirror | dropped |
| NMOS over five 7/2 units, PMOS over 11/2 | 65.8, 65.9, 63.7 | 55.8, 53.3 | 19 mV | dropped, fails `ota_gain` |
| Six 7/2 units, PMOS over two 7/2 in series | 70.8, 70.8, 56.1 | 41.3, 40.0 | -133 mV, PMOS cascode | dropped |
| Six 7/2 units, PMOS over 8/2 | 70.3, 69.9, 68.7 | 55.9, 51.6 | 20 mV | dropped, fails `ota_gain` |
| Six 7/2 units, PMOS over 7/2 | 70.7, 70.1, 69.8 | 54.0, 49.1 | 5 mV | dropped, fails `ota_gain` |
| As above, folding sources 224/2, mirror 42/2 | 72.0, 70.9, 72.0 | 56.3, 51.6 | 5 mV | dropped, 5 mV |
| PMOS over 8/2, folding sources 224/2, mirror 42/2 | 71.6, 70.6, 71.3 | 58.7, 54.5 | 20 mV | dropped, gap margin 60.8 degrees |
| The same with a 160/2 source and 42/2 mirror | 71.1, 70.5, 69.2 | 56.0, 51.7 | 20 mV | dropped, fails `ota_gain` |
| The same with a 224/2 source and 30/2 mirror | 70.2, 69.6, 70.3 | 58.5, 54.4 | 20 mV | dropped, fails `ota_gain` |
| Folding sources 192/2, mirror 36/2 (kept) | 71.0, 70.3, 70.2 | 57.5, 53.3 | 20 mV, NMOS cascode at ff, 125 C, 1.62 V | kept |

A split that follows the saturation voltage cannot give the folding source and the mirror
more room at 1.8 and 1.98 V than at 1.62 V, and their output resistance sets the gain at the
nominal supplies. The wider folding sources and mirror lower both saturation voltages by about
20 mV and buy that room back, and each step wider costs phase margin in the light phases:
`pm_gap_int3_cold_high` fell from 63.2 to 61.7 degrees with the kept sizes and to 60.8 degrees
with 224/2 and 42/2 (`signoff sim signoff/lecsa.toml stability`, ff_hot at -40 C and 1.98 V).

## Status

Every main device of the three OTAs is saturated over vcm ± 0.35 V on its own current at the
three corners, at 125 C and 1.62 V and at -40 C and 1.98 V on each, and at the five crossings
(`ota.sat_margin_v`): at least 41.7 mV at the corners, 20.2 mV at ff, 125 C and 1.62 V, and
10.9 mV (OTA 3's NMOS cascode at vcm - 0.35 V) at ss, 125 C, 1.62 V with the passives low,
where the constant-gm ib3 reaches 22.1 uA (`signoff sim signoff/lecsa.toml ota` and `make
crossings`, 2026-12-24). `ota_gain` is met at the three corners with 0.2 to 1 dB to spare,
and `ota_gain_hot_low` is not: OTA 3 reads 57.5, 60.2 and 53.3 dB at 125 C and 1.62 V (tt,
ss, ff), and 52.2 dB at ss with the passives low. The split is spent there, since the
cascodes keep only 11 to 30 mV, so the row needs gain-boosted output cascodes, and stays
listed.

## Gain boosting

The output-side cascodes are now short (l=0.4) and each is held by a gain booster at the
replica's middle node, while the mirror side keeps its replica-biased gates
(`doc/failures/ota-booster-loop.md` has the failures on the way). The booster restores the
output resistance whatever little headroom its cascode keeps, so the split no longer sets the
gain. `ota_gain_hot_low` reads 93.3, 95.7 and 89.0 dB at tt, ss and ff, and `ota_gain` 103.0
to 105.3 dB at the three corners (`signoff sim signoff/lecsa.toml ota`, 2026-12-24). The row
is met, and it is no longer listed.

