# Bias start-up held a false operating point at ss, -40 C

## Cause

The first start-up device of `lecsa_bias` ran from the PMOS gate line `vp` to the NMOS gate `vn`, and the sense inverter's pull-down was a 10/4 device. At tt and ff_hot the bias ran, but at ss, -40 C and 1.62 V it stopped at about 0.33 uA on `ib1` instead of 3.6 uA. The start-up device stayed on and clamped `vp` to within a millivolt of `vn` (both near 0.5 V). That limited the PMOS diode to 1.13 V of source-gate voltage, which carries only a fraction of the design current at that corner. With the core that weak, `vn` never rose far enough for the small pull-down to discharge the sense node, so nothing released the clamp.

## Fix

- The start-up device now pulls `vp` to `vss`, so while it is on the PMOS diode gets the whole supply and the core current overshoots instead of being limited.
- The sense pull-down has the size of `xn1` (40/4), so it takes over from the 0.13 uA pull-up once the core carries about 5% of its current.

The bias then starts on a 100 us ramp at every locked corner and at both temperature ends, and the start-up leg carries below 0.1 nA afterwards.
