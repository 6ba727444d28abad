# Phase margin of OTA 2 in the non-overlap gap

In the gap between the phases every switch of the filter is open. OTA 2 then runs at a
feedback factor near one into about 0.8 pF: its own output wire, the bottom-plate estimate of
CA2 and the junctions of the open switches. The gap state of the `stability` bench gave these
margins with no load capacitor at v2 (`signoff sim`, 2026-12-23):

| Corner | OTA 2 margin in the gap | Crossover |
|---|---|---|
| tt | 29.3 deg | 53.2 MHz |
| ss_cold | 27.9 deg | 44.6 MHz |
| ff_hot | 31.6 deg | 59.4 MHz |

We tried a load capacitor at v2 in steps, at tt and ff_hot:

| Load at v2 | tt | ff_hot |
|---|---|---|
| 0.5 pF | 42.4 deg | 42.2 deg |
| 1.0 pF | 51.2 deg | 49.8 deg |
| 1.5 pF | 57.5 deg | 55.5 deg |
| 2.0 pF | 62.1 deg | 59.9 deg |
| 2.5 pF | 65.7 deg | 63.3 deg |
| 3.0 pF | 68.5 deg | 66.1 deg |

Up to 2 pF the margin stays below 60 degrees at ff_hot. We kept 3 pF, which gives 65 degrees
or more at every corner (70.4 deg at ss_cold), in line with the designed margin of the other
OTAs. The margins of OTA 2 in both phases rise to 89 degrees or more.

The load costs settling and area. The error of integrator 3 at 470 ns into phase 1 (`settling`)
went from 0.114% to 0.149% at ss_cold and from 0.003% to 0.005% at tt, and the capacitance of
the design file went from 39.64 to 42.64 pF.
