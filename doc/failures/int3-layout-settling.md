# Integrator 3 layout: settling lost to the bootstrap nodes

The first drawing of integrator 3 passed DRC and LVS, but the extracted integrator missed the settling row (at most 0.1% at 470 ns into phase 1) at tt. Each figure below is `settling.error_pct` from `signoff sim signoff/lecsa_int3.toml settling --corner tt` on 2026-12-23. The same deck on the schematic (`signoff/lecsa.toml`) gave 0.0032%.

| Drawing | error_pct at tt |
|---|---|
| met4 over the whole capm, five bottom-plate wires at 0.45 um pitch, one track per net | 0.411 |
| met4 only as a strip along one capm edge | 5.40 |
| vss shields between bottom-plate wires, local nets packed on the lowest tracks | 0.115 |
| switch devices regrouped around `g`, `top` and `bot` | 0.146 |
| bootstrap capacitors hung below the switch row | 0.019 |
| g3 and r3 straps in alternate row gaps, minimum-width bottom-plate wires | 0.018 |
| g3 and r3 on the lowest track of each channel | 0.019 |

We traced the loss by deleting groups of extracted capacitors from the netlist and rerunning the deck by hand:

- Magic counts met4 over a capm as met4 to met3 overlap, about 4.8 fF on a 100 fF unit in parallel with it. Deleting those capacitors alone brought the first drawing to 0.056%, so we keep met4 to a strip along one edge (0.82 fF per unit remains).
- The strip alone made things worse. The only other change was 40 fF less on `v3` and about 1.7 fF less across each bootstrap capacitor. The response was that sensitive because the switch from `v2` into C23 (`xs23in`) barely conducts. Its lifted gate stood only 0.79 V above `v2` (1.11 V) late in the phase, and `l23` still lagged `v2` by 9 mV at 470 ns.
- Deleting every capacitor on the switches' inner nodes (`g`, `top`, `bot`, `z`, `mid`) gave 0.0087%. Those nodes carried 10 to 28 fF of wiring against the 50 fF bootstrap capacitor, because their met1 pins climbed past the 5 um capacitor that set the row height.

The fix keeps the bootstrap nodes short. Local nets share the lowest channel tracks, and each bootstrap capacitor hangs below the row with its pins level with the short devices. This took `g` of `xs23in` from 28 fF to 7 fF and the row to 0.019%.

The whole run of `signoff/lecsa_int3.toml` on that drawing gave 0.019% at tt, 0.619% at ss_cold and 0.167% at ff_hot. The same deck on the schematic gave 0.114% at ss_cold and 0.054% at ff_hot.

- At ff_hot, the loss came from `g3` and `r3` couplings to the OTA's inner nodes and the clock lines (11.8 fF to `fold2`, 6.0 fF to `fold1`, 5.5 fF to `p1h`). Deleting them gave 0.060%. The virtual grounds now take the lowest track of every channel, so their pins barely run beside others, and the g3 and r3 straps sit in alternate row gaps (their coupling fell from 244 fF to 20 fF). The whole run then gave 0.019% at tt and 0.065% at ff_hot.
- At ss_cold the row is still missed (0.598%). On the earlier netlist, deleting the switches' inner-node capacitors gave 0.209% and deleting the bottom-plate node capacitors gave 0.431%. The schematic misses the limit there too, so the circuit has to be mended first.

The switch itself has little margin. In the netlist experiments the error moved between 0.005% and 5% for 40 fF on `v3` and about 2 fF across each bootstrap capacitor, so a larger bootstrap capacitor in `lecsa_tg` would make the row less sensitive to the next layout change.
