# OTA folding sources 20% below their mirror ratio

## Cause

The first bias legs used 3 um wide diodes (pfet_01v8 3/2 against 36/2 folding sources, nfet_01v8 3/1 against the 12/1 reference). The folding sources then carried 33 uA where the 1:12 ratio asked for 41 uA. The kit's pfet_01v8 and nfet_01v8 are binned in width with a break at 7 um, and the width term of the threshold moves with it. At the same gate voltage a 3/2 pfet_01v8 carries 25% more current per um than a 36/2 one, and a 7/2 one about 5% more.

## Fix

Every device in a current ratio is at least 7 um wide, with the same length as its partner. The folding sources are mirrored from a 14/2 diode and the reference leg from a 7/1 sink. The cascode bias legs kept narrow devices at first, because their current only sets a gate voltage. That voltage sets how the headroom is split between each cascode and the device under it, and a 0.42 um triode device in another bin did not follow the 36 um mirror over temperature, so the cascode gates now come from replica stacks of units at least 7 um wide (`doc/failures/ota-hot-low-supply.md`).
