# Phase margin and sampled noise of the lightly loaded OTAs

The first stability run at tt gave 55 degrees for OTA 1 in phase 1 and 62 degrees for OTA 3 in
phase 2. OTA 1 drives under 2 pF of switched capacitance, and OTA 3 in phase 2 runs at a
feedback factor near one with only the 2 pF next stage as load. Both crossed over at 14 to 22
MHz, where the folding-node pole takes its phase. The same light load gave OTA 1 a wide noise
bandwidth, and its folded white noise was the largest term of the noise estimate.

We added 2 pF (cap_mim_m3_1) at the output of OTA 1 and 1 pF at the output of OTA 3. The
margins became 76 and 69 degrees at tt, and the noise estimate fell from 152 to 115 uVrms (`signoff sim` of `stability` and `noise` at tt). The
total capacitance went from 36.6 to 39.6 pF, still under the 40 pF budget. The settling of
integrator 3 stays inside 0.1% at tt (0.007%) and ff_hot, but not at ss_cold (0.18%), which is pending.
