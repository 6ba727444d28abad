# Phase margin of OTA 1 in the non-overlap gap

The whole sign-off run after the bias and OTA mends (wider OTA, flat-share ib2 and ib3) gave
OTA 1 59.6 degrees in the non-overlap gap at ff_hot and 60.1 degrees at tt and ss_cold, against
the 60 degrees of `pm_gap_int1`. In the gap OTA 1 runs at a feedback factor near one into its
2 pF load `xcl1`, CA1's bottom plate and the junctions of the open switches. The crossings run
on the same design gave 56.9 degrees at ff_cold_high and 55.8 degrees at ss_cold_passives_low.

`xcl1` was tried at 2.5 and 3 pF with the `stability` bench (`signoff sim`, 2026-12-23,
extracted integrator 3 in the filter):

| Load at v1 | tt | ss_cold | ff_hot | ff_cold_high | ss_cold_passives_low |
|---|---|---|---|---|---|
| 2.0 pF (before) | 60.1 deg | 60.1 deg | 59.6 deg | 56.9 deg | 55.8 deg |
| 2.5 pF | 64.4 deg | 64.6 deg | 64.0 deg | 61.6 deg | 60.6 deg |
| 3.0 pF | 67.7 deg | 68.0 deg | 67.4 deg | 65.2 deg | 64.3 deg |

We kept 2.5 pF (w = l = 35.2 um), the smallest step that holds 60 degrees at the three corners
and at the crossings. With it OTA 1 crosses over at 11.4 MHz in the gap at ff_hot, and its
margin in the phases is 74.0 degrees there. The design file's capacitance goes
from 42.64 to 43.14 pF, and the whole filter's MIM total from 49.80 to 50.30 pF, which stays
a listed miss against the 40 pF budget.
