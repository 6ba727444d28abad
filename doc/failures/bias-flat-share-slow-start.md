# Flat share of the bias block started tens of microseconds after the core

## Cause

The first flat share on regular devices had no start-up help of its own. Once the core runs, the
loop node `ya` is charged only by `xpa` (0.094 uA at tt) into the compensation capacitor `xcy`,
then 50 by 50 um (about 5 pF). It needs about 0.7 V before `xmg` conducts, which takes near 37 us.
The swept copy of the `bias` bench reads its pins from 50 to 60 us, while the flat share was still
off there.

| Run (`bias`, 2026-12-23) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ib2 of the swept copy at 50 to 60 us (uA) | 5.13 | 1.80 | 14.47 |
| ib2 of the loaded copy at 80 to 100 us (uA) | 14.36 | 14.12 | 14.37 |
| spread_pct | 64.05 | 87.60 | 0.98 |

There is no zero-current state, since `xpa` always charges `ya` once the core runs. The delay
alone is the fault, because the OTAs would run on the core unit alone for that time.

## Fix

A start-up leg lifts `ya` while `vx` is low (`xps`, `xnk`, `xk`). On a 20 us supply ramp the
loop nodes now settle within 5 us of the core, and ib2 reaches its final value by 40 us at tt,
ss_cold and ff_hot. The rest of that time is the output gate line `zd`, which slews at 0.6 uA.
On a 100 us ramp at -40 C and 125 C, ib2 at 120 us equals its operating point at all three
corners. `spread_pct` is now 1.23, 1.47 and 0.99 at tt, ss_cold and ff_hot.
