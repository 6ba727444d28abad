# OTA gain at the top of the output range

## Cause

With 50/2 folding sources (gm/ID 8, 0.21 V saturation) and 60/1 PMOS cascodes, the DC gain was 76 dB at vcm and 69 dB at vcm + 0.35 V at ff_hot. At the top of the range at tt the PMOS cascode had only 0.22 V across it and its gm/gds fell from 290 to 73. Moving the cascode bias alone could not help, because the folding source (0.21 V) and the cascode (0.1 V) left less than 0.15 V of margin to share at ss_cold.

## Fix

The folding sources were widened to 100/2 (gm/ID 10, 0.16 V saturation) and the cascodes to 90/1, so the two PMOS devices need less of the 0.46 V left at ss_cold. The cascode gate diode (2/4) was then set so that the folding source keeps 0.06 to 0.12 V above saturation at every corner. The PMOS cascodes sit in their own n-wells tied to the source, which removes 0.08 V of body effect and keeps their gate bias above 0.2 V at ss_cold. The worst gain over vcm ± 0.35 V is now 73.3 dB (ss_cold and ff_hot) and 76.1 dB at tt.
