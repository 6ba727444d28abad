# A strong start-up lift made the flat-share loop oscillate

## Cause

The first start-up leg of the flat share lifted `ya` through a 1/1 NMOS follower (`xk`), with a
16/5 sense device (`xnk`) on `vx`. The follower bypasses the compensation capacitor. It lifts
`ya` to about a threshold below the supply within a fraction of a microsecond, `vx` then
overshoots to about 1.1 V, `xma` empties `ya`, `vx` collapses and the lift fires again. A
transient of the bias block alone at ff_hot showed `ya` swinging between 0.01 and 0.92 V and
`vx` between 0.04 and 1.10 V, with no settling within 100 us. The operating point itself was
correct, with `xk` off.

| Run (`bias`, 2026-12-23) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ib2, average from 80 to 100 us (uA) | 11.00 | 14.20 | 15.05 |
| ib2 at the operating point (uA) | 14.36 | 14.20 | 14.37 |
| supply_ua | 36.44 | 38.02 | 50.84 |

## Fix

`xk` is now 0.42/8, so the lift is limited to a fraction of a microampere and `ya` rises slowly
enough for the loop to take over. `xnk` is now 4/1.25, which also takes gate capacitance off
`vx`. The same transient now settles within 5 us of the core at tt, ss_cold and ff_hot. A 20 nA
step into `ya` moves `vx` by 8.6 mV with at most 0.01% overshoot at those corners, and by 6.7 mV with 1.0%
overshoot at ff, -40 C, 1.98 V with the passives low.
