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

## Second round

The crossing was traced further on the extracted deck of `signoff sim
crossings/lecsa_crossings.toml settling --corner ss_hot_low` (commit fe00bba, 0.900%). Each line
below is a hand run of that deck or of its schematic twin (`--schematic`), with the bias block
edited in a copy of `cells.spice` and not committed. Extra units are flat-share units of 0.455 uA
each at that crossing.

| Change | Extracted | Schematic |
|---|---|---|
| none (ib2 and ib3 11.8 uA) | 0.900% | 0.322% |
| ib2 alone 50% higher | 0.628% | not run |
| ib3 alone 50% higher | 0.431% | not run |
| ib2 and ib3 16.4 uA | 0.265% | not run |
| ib2 and ib3 20.9 uA | 0.103% | 0.0141% |
| bootstrap capacitor and switch NMOS of `lecsa_tg` doubled | not run | 0.186% |
| both of the last two | not run | 0.0012% |

So the OTA current and the signal switches both set the error, and the drawn integrator adds
most of it. OTA 3 limits more than OTA 2, because OTA 2 settles at a feedback factor of one while
OTA 3 runs at 0.72.

The miss at ss_cold_passives_low came from the switches. With the constant-gm currents below
(ib2 and ib3 14.7 uA there) the extracted deck still read 0.173%. Its waveforms showed the
bootstrapped gate of `xs23in` only 1.008 V above `v2` (1.02 V), 0.62 vdd, because the 50 fF
bootstrap capacitor is 10% smaller with cap low while the junctions and wires on `g` are not.
The NMOS of the switch has about 1 V of threshold there with its body effect, and the PMOS is off,
so C23 charged through a nearly open switch. The same deck with every bootstrap capacitor of the
extracted netlist at 100 fF lifted the gate to 1.245 V above `v2` and read 0.00072%.

## Fix

- `lecsa_bias` takes ib1, ib2 and ib3 from the constant-gm core alone (two, four and six mirror
  units, 5, 10 and 15 uA at tt). Every input pair then keeps its gm at both temperature ends, and
  the OTA tail runs at 5.6 times its reference current, so that OTA 3 slews 5.4 V/us at ss_cold
  where the current is 0.72 times typical.
- The bootstrap capacitor of `lecsa_tg` is 100 fF (7.07 by 7.07 um).

With both, and before the cascode bias of the OTA was changed, `settling_int3` read 0.019% at
ss_cold, 0.052% at 125 C and 1.62 V on ss (the ss_hot_low crossing) and 0.049% at ff_hot
(`signoff sim signoff/lecsa.toml settling --corner ss_cold`, and `--corner ff_hot` with ib2 at
six units, 2026-12-24). The figures of the final design at every corner and crossing are in
`doc/crossings.md`.
