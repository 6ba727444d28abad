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
