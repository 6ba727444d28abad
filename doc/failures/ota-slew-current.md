# OTA slew rate against its current budget

## Cause

With a 43 uA tail and 41 uA folding sources (about 90 uA at ib = 15 uA) the slew rate into 8 pF was 4.7 V/us at tt. In a folded cascode each edge is limited by the smaller of the tail current and the folding source current, so 5 V/us into 8 pF and its wiring needs at least 42 uA in both, with margin for the MIM capacitor's +11.5% at cap high.

## Fix

The tail is 46 uA (45/1 against the 14/1 reference) and each folding source 50 uA. Slew is 5.25 V/us at tt and 5.83 V/us at ff_hot. The OTA now draws 111 uA from vdd at ib = 15 uA and 37 uA at ib = 5 uA, not counting ib itself.

## Status

At ss_cold the slew is 4.62 V/us. There the load is 8.9 pF (cap high) and the tail gives 44 uA. A 5 V/us floor at ss_cold with a fixed 15 uA reference would need about 48 uA of tail with the folding sources above it, about 115 uA an OTA.
