# Bias output ratio low with scaled-width mirrors

## Cause

The first outputs of `lecsa_bias` were single PMOS devices of 32/4 and 96/4 against the 16/4 unit of the core. At tt the 15 uA outputs came out 1.5% below three times `ib1`, with both outputs loaded by the same kind of diode and the pins held at the same voltage, so it was not channel-length modulation. The binned model does not scale the current exactly with width over that range.

## Fix

Every output is now a set of repeated 16/4 units (two for `ib1`, six each for `ib2` and `ib3`), the same device as the core mirror. The ratio is then within 0.1% of 3 at every locked corner.
