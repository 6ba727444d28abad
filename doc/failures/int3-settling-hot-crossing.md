# Settling of integrator 3 at the hot crossings

The crossings run on the design with the flat-share bias and the wider OTA (2026-12-23, `make
crossings`) gave `settling_int3` errors of 0.90% at ss_hot_low (ss, 125 C, 1.62 V), 0.23% at
ff_hot_passives_high (ff, 125 C, 1.98 V, res and cap high) and 0.20% at ss_cold_passives_low,
against 0.1%. The first crossings run, with the constant-gm ib2 and ib3 and the narrower OTA,
had given 0.20%, 0.013% and 0.0%.

## Cause

The waveforms of the `settling` deck at ss_hot_low (written with `wrdata` in a copy of the deck,
not committed) show linear settling, not slewing. When phase 1 starts, C23 joins v2 to g3: v2
drops by 47 mV and vout kicks up by 50 mV, then both settle with a time constant near 70 ns
(the error falls about 4 times every 100 ns). 470 ns into the phase vout is still 0.42 mV from
its final value, against 0.042 mV for 0.1% of the 42 mV step. OTA 2 settles v2 with the same
time constant, so both OTAs limit it.

The OTA input pairs run in weak inversion, where gm is I / (n kT/q). At 125 C kT/q is 1.33
times its value at 27 C, and the flat share of ib2 and ib3 falls at the same time: its
gate-source voltage over res_high_po drops when hot, and further when the resistors are high.
ib2 was 11.8 uA at ss_hot_low and 10.7 uA at ff_hot_passives_high, against 14.7 uA at tt.
The three corners of the specification (tt, ss_cold, ff_hot) move process and temperature
together, and there the core and share units of ib2 cancel; at the crossings they do not.

The miss at ss_cold_passives_low (0.20%) is not explained by current: ib2 is at its highest
there (19.6 uA). Its waveforms were not looked at.

## Attempt

| Change | ib2 at ss_hot_low | Error at ss_hot_low | Run |
|---|---|---|---|
| none (20 share units) | 11.8 uA | 0.90% | `signoff sim crossings/lecsa_crossings.toml settling --corner ss_hot_low` |
| 30 share units on ib2 and ib3 | 16.3 uA | 0.26% | the same, on a copy of the bias netlist (not committed) |

With 38% more current the error fell by 3.4 times, and the bias block's own supply rose to
45.4 uA against its 42 uA row. The constant-gm bias of the first run gave 16.3 uA there too,
and 0.20%. Reaching 0.1% at ss_hot_low by current alone needs roughly twice the OTA 2 and OTA 3
currents at that crossing, which puts the typical supply current above 400 uA. The remaining
ways are an OTA with more gm per current at the same output swing, or a bias whose ib2 and ib3
follow absolute temperature at fixed process (more core units, fewer share units) together with
more OTA current. Neither is built; the crossing misses are listed in `signoff/pending` with
their figures.
