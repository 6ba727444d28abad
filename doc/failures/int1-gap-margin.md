# Phase margin of OTA 1 in the non-overlap gap

The whole sign-off run after the bias and OTA mends (wider OTA, flat-share ib2 and ib3) gave
OTA 1 59.6 degrees in the non-overlap gap at ff_hot and 60.1 degrees at tt and ss_cold, against
the 60 degrees of `pm_gap_int1`. In the gap OTA 1 runs at a feedback factor near one into its
2 pF load `xcl1`, CA1's bottom plate and the junctions of the open switches. The crossings run
on the same design gave 56.9 degrees at ff_cold_high and 55.8 degrees at ss_cold_passives_low.

`xcl1` was tried at four sizes with the `stability` bench and, for the unity-gain frequency of
OTA 1 (`ota_ugf1`, at least 6 MHz at ss_cold), the `ota` bench with OTA 1's phase-2 load from
the design file (`signoff sim`, 2026-12-23, extracted integrator 3 in the filter):

| Load at v1 | gap, tt | gap, ss_cold | gap, ff_hot | gap, ff_cold_high | gap, ss_cold_passives_low | ota_ugf1 at ss_cold |
|---|---|---|---|---|---|---|
| 2.0 pF (before) | 60.1 deg | 60.1 deg | 59.6 deg | 56.9 deg | 55.8 deg | met in the whole run |
| 2.18 pF (w = l = 32.87 um) | 61.7 deg | 61.9 deg | 61.4 deg | 58.8 deg | 57.7 deg | 6.15 MHz |
| 2.3 pF | 62.7 deg | 63.0 deg | 62.4 deg | not run | not run | 6.01 MHz |
| 2.5 pF | 64.4 deg | 64.6 deg | 64.0 deg | 61.6 deg | 60.6 deg | 5.74 MHz |
| 3.0 pF | 67.7 deg | 68.0 deg | 67.4 deg | 65.2 deg | 64.3 deg | not run |

The load trades the margin in the gap, worst at ff_hot and at the fast or cold crossings,
against the unity-gain frequency, lowest at ss_cold where ib1 of the constant-gm bias is 0.7
times typical. 2.5 pF held both crossings but left OTA 1 5.74 MHz at ss_cold. We kept 2.18 pF,
which holds both rows at the three corners with 1.4 degrees and 2.4% to spare. At the
ff_cold_high and ss_cold_passives_low crossings the gap margin stays below 60 degrees, listed in
`signoff/pending` with its figures. Holding both at the crossings needs OTA 1's non-dominant
pole higher, not a load; that was not tried.

The design file's capacitance goes from 42.64 to 42.82 pF, and the whole filter's MIM total
from 49.80 to 49.98 pF, which stays a listed miss against the 40 pF budget.

## On the constant-gm currents

Once the OTA tail ran at 5.6 times its reference (for OTA 3's slew at ss_cold), OTA 1 took 28 uA
of tail current at tt in place of 20 uA. With the 2.18 pF load its gap margin hardly moved (61.2
deg at tt and 57.4 deg at ss_cold_passives_low, `stability`), because the cascode current and the
non-dominant pole rose with the crossover. Its unity-gain frequency at ss_cold rose to 8.29 MHz,
so the load could grow. At 3 pF (`xcl1` 38.58 by 38.58 um, 4.84 pF in phase 2) the runs of
2026-12-24 gave:

| Figure | tt | ss_cold | ff_hot | ff_cold_high | ss_cold_passives_low |
|---|---|---|---|---|---|
| `pm_gap_int1` | 67.3 deg | 67.8 deg | 66.8 deg | 64.9 deg | 64.0 deg |
| `ota_ugf1` | not run | 6.99 MHz | not run | not run | not run |

Both crossings now hold. These figures are from the OTA with its earlier cascode bias; the
final ones are in `doc/crossings.md`.
