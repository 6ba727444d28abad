# OTA slew rate against its current budget

## Cause

With a 43 uA tail and 41 uA folding sources (about 90 uA at ib = 15 uA) the slew rate into 8 pF was 4.7 V/us at tt. In a folded cascode each edge is limited by the smaller of the tail current and the folding source current, so 5 V/us into 8 pF and its wiring needs at least 42 uA in both, with margin for the MIM capacitor's +11.5% at cap high.

The tail was then raised to 46 uA (45/1 against the 14/1 reference) with 50 uA folding sources. On a fixed 15 uA reference that gave 5.25 V/us at tt, 5.83 V/us at ff_hot and 4.62 V/us at ss_cold.

Once the OTA benches took their currents from `lecsa_bias` and their loads from the design file (OTA 3 in phase 1, 8.73 pF), the same OTA read 3.77 V/us at ss_cold (`signoff sim` of `ota`, 2026-12-23). The constant-gm bias gave 13.1 uA on ib3 there against 14.3 uA at tt, and 10.8 uA before its flat share was added. The same run gave OTA 1 a unity-gain frequency of 5.13 MHz at ss_cold on ib1 (3.6 uA) into its 3.84 pF phase-2 load.

## Dropped route

Widening the OTA alone on the constant-gm bias needs about 1.57 times the tail at ss_cold. Scaled from the bench currents (111 uA an OTA at 15 uA, 37 uA at 5 uA, 40 uA of bias and 5 uA of clock and boost against the 304.8 uA of the last `response` at tt), the filter would draw about 440 uA at tt, above the 400 uA budget. We did not simulate it.

## Fix

- ib2 and ib3 take most of their current from a share of `lecsa_bias` set by the gate-source voltage of an NMOS over a res_high_po resistor, which stays within a few percent over the corners. ib2 reads 14.63, 14.32 and 14.86 uA at tt, ss_cold and ff_hot (`bias`, 2026-12-23).
- The OTA is 1.27 times wider in the tail, the input pair, the folding sources, the cascodes and their bias mirror, with the cascode bias legs unchanged.

Slew is 6.00, 5.20 and 6.79 V/us at tt, ss_cold and ff_hot (`ota`), and the integrator 3 error at 470 ns is 0.0002%, 0.0019% and 0.057% (`settling`, all 2026-12-23). OTA 1 reaches 6.44 MHz at ss_cold.

## On the constant-gm bias

The flat share did not hold at the crossings of the ranges (design review, U1), so `lecsa_bias`
now gives ib1, ib2 and ib3 from its constant-gm core alone, and the route dropped above is the
one built: the tail runs at 5.6 times its reference, so that OTA 3 slews 5.41 V/us at ss_cold
(`ota`, 2026-12-24) where the core gives 0.72 times its typical current.

That sets the supply current. Each folding source carries a few percent more than the whole
tail, so that neither edge of a slew starves, and a class-A folded cascode draws
2 I_fold + I_legs, a little over twice its tail. With tails of 5.6 (ib1 + ib2 + ib3) = 168 uA
at tt, the OTAs alone draw about 380 uA, and the bias block (40.3 uA including its outputs),
the clock generator and the boost cells come on top.

| ib1, ib2, ib3 at tt | Supply current at tt | Run |
|---|---|---|
| 5, 15, 15 uA (two, six and six units) | about 500 uA | first 9 us of the `settling` deck at tt by hand, 2026-12-24 |
| 5, 10, 15 uA (two, four and six units, built) | 431.8 uA | `signoff sim signoff/lecsa.toml response --corner tt`, 2026-12-24 |

OTA 2 runs on four units because it settles at a feedback factor of one; three units would
take its unity-gain frequency at ss_cold from 7.35 MHz to below the 6 MHz of `ota_ugf`, by
gm in proportion to current in weak inversion (estimate, not simulated). The slew at ss_cold
has 8% of margin, so the tail ratio can come down by no more than that, about 14 uA at tt.
The 400 uA design budget is therefore not met; the specification's 800 uA is. Listed in
`signoff/pending` as `supply_budget`.
