# Solver floor of the transistor THD

The whole-filter THD on transistors (`make thd-transistors`) read -104 dBc at 0.5 Vpp and 5 kHz
at reltol 3e-4 on the design before the constant-gm bias. That is harmonics of about 1.6 uV on
a 250 mV tone, while the sampled output carries about 6 uV of period-to-period solver noise at
reltol 1e-4 (`doc/failures/response-solver-tolerance.md`), and the error at 3e-4 had not been
measured. The figure could have been the solver's, and so could its comparison with the model.

## Floor from the same deck

The bench is now a command bench (`benches/thd_transistors.py`). It writes one deck and runs it
twice at once, one ngspice thread each: on the tone, and on a tone a tenth as large. A harmonic
of the filter falls against its fundamental at the smaller tone, by 20 dB for the second and 40
dB for the third, while an error fixed in volts rises by 20 dB. The bench prints the floor
referred to the full tone and the margin of the THD over it:

| Figure | Meaning |
|---|---|
| `thd_dbc` | THD of the tone, harmonics 2 to 10 |
| `floor_dbc` | THD of the run at a tenth of the amplitude, less 20 dB |
| `margin_db` | `thd_dbc` less `floor_dbc` |
| `thd_floor_run_dbc`, `h2_floor_run_dbc`, `h3_floor_run_dbc` | the small tone's own figures |
| `amp_v`, `reltol`, `cpu_tone_s`, `cpu_floor_s` | the run's amplitude, tolerance and CPU seconds of each ngspice thread |

A THD at its floor reads a margin near 0 dB. One made by a second harmonic reads 40 dB and one
made by a third 60 dB, less whatever floor the small tone carries, so `floor_dbc` is an upper
bound. We take a margin of 10 dB or more as a figure that stands above the solver. A linear
error that scales with the tone, such as start-up settling left in the record, reads 20 dB and
would not be told from distortion, so the record still starts after 150 periods (16 time
constants of the slowest pole, 9.34 periods) and covers 400 (two cycles of 5 kHz, every
harmonic on a bin).

The amplitude is signoff's parameter `amp` (0.25 V when it is not given) and the tolerance its
parameter `reltol` (1e-5 when it is not given). The script writes both into the deck from
`SIGNOFF_AMP` and `SIGNOFF_RELTOL`, and refuses a run whose fundamental is more than 5% off the
amplitude times the fitted H(z) at 5 kHz.

## Tolerance

Short runs of the tone deck at tt, 0.25 V, 20 periods from start, plain ngspice on the tt header
and cells of a signoff run folder, three at a time on the 8-core machine with up to three other
runs, on 2026-12-25 (analysis time of one thread):

| reltol | CPU s | s per period | Sampled output against reltol 1e-6 |
|---|---|---|---|
| 1e-4 | 70.6 | 3.5 | steps of about 1 uV from period to period, 1.8 uV rms |
| 1e-5 | 103.6 | 5.2 | a smooth drift to -1.0 uV over 20 periods, under 0.2 uV from period to period |
| 1e-6 | 190.9 | 9.5 | reference |

The whole deck of 550 periods at reltol 1e-5 was therefore about 50 CPU minutes a thread, and
1e-6 would have been about 90. We ran 1e-5 first, with vntol, abstol, trtol and the largest
step (50 ns, the `.tran` step) at ngspice's defaults, and its margin was enough, so these were
not changed. The same tone deck at tt and reltol 1e-4 (plain ngspice, whole record) took 1364
CPU seconds and read -107.3 dBc, with the second harmonic at -108.3 dBc, 1.7 dB off the 1e-5
run, and harmonics 4 to 10 at -119 to -146 dBc, about 10 dB above those at 1e-5.

## Runs

`signoff sim benches/lecsa_thd.toml thd_transistors --corner tt` with the `--at` values of the
row, on the circuits of commit 0bb3b3b (integrator 3 extracted) with this bench, on 2026-12-25,
one ngspice thread each for the tone and the small tone:

| Corner | Amplitude | reltol | CPU s a thread | THD | Floor | Margin | h2 / h3 |
|---|---|---|---|---|---|---|---|
| tt | 0.25 V | 1e-5 | 3118 | -106.6 dBc | -129.1 dBc | 22.6 dB | -106.6 / -126.2 dBc |
| tt at 125 C, 1.62 V, vcm 0.81 V | 0.25 V | 1e-5 | 2554 | -106.6 dBc | -135.1 dBc | 28.5 dB | -106.6 / -127.8 dBc |
| tt at 125 C, 1.62 V, vcm 0.81 V | 0.46 V | 1e-4 | 1427 | -78.3 dBc | -127.2 dBc | 49.0 dB | -90.9 / -80.5 dBc |

At tt the THD is the second harmonic (1.29 uV). At the small tone it falls to 5.4 nV, 47 dB
lower in volts, so it is distortion of the filter and not the solver's. Harmonics 4 to 10 read
17 to 40 nV in both runs, fixed in volts, and these and part of the third harmonic make the
floor. The bins between the harmonics hold about 7 nV. The model's THD at tt reads -132.3 dBc (model bench with the
table transfer, 2026-12-25), so the model reads about 26 dB better than the transistors, where the run at
reltol 3e-4 on the earlier design had it 3 dB better. The model leaves out the switches and the
clock generator.

## Hot end, low supply

At 125 C, 1.62 V and vcm 0.81 V the OTAs have the least headroom. We first looked for the
amplitude that brings the transistor THD to -80 dBc with shorter runs of the same deck (100
periods to settle, one cycle of 5 kHz recorded, reltol 1e-4, tone only, plain ngspice on a
header with that temperature and supply, 2026-12-25):

| Amplitude | Output amplitude | OTA 2 peak, from the design file | CPU s | THD | h2 / h3 |
|---|---|---|---|---|---|
| 0.35 V | 0.387 V | 0.42 V | 811 | -101.1 dBc | -101.3 / -119.6 dBc |
| 0.40 V | 0.442 V | 0.48 V | 755 | -96.2 dBc | -97.0 / -104.7 dBc |
| 0.45 V | 0.497 V | 0.55 V | 760 | -84.2 dBc | -88.8 / -87.4 dBc |
| 0.46 V | 0.508 V | 0.56 V | 702 | -78.3 dBc | -90.8 / -80.5 dBc |
| 0.47 V | 0.519 V | 0.57 V | 714 | -71.7 dBc | -103.4 / -73.5 dBc |
| 0.50 V | 0.552 V | 0.61 V | 851 | -58.9 dBc | -77.9 / -59.8 dBc |

The OTA peaks scale from the design file's 0.254, 0.303 and 0.292 V at 0.25 V. From 0.25 to
0.40 V the THD rises by about 10 dB, and between 0.45 and 0.50 V it breaks as the third and
higher odd harmonics grow, so 0.46 V is the smallest amplitude tried that reaches -80
dBc. At 0.46 V OTA 2 swings 0.56 V about vcm and OTA 3 0.54 V, beyond the DC sweep of vcm ±
0.5 V that the model's degree-7 polynomial was then fitted to. Widening the sweep to ± 0.7 V lost
the polynomial's gain at vcm and put the model 8.5 dB worse than the transistors at 0.46 V, so
the model now takes each OTA's measured transfer as a table (`doc/failures/model-ota-range.md`).
The table at this point covers -0.59 to +0.57 V for OTA 2 and -0.55 to +0.54 V for OTA 3.

Model and transistors at tt, 125 C, 1.62 V, vcm 0.81 V (the model from `signoff sim
signoff/lecsa.toml model` and its parameter file, 2026-12-25):

| Amplitude | 0.25 V | 0.40 V | 0.45 V | 0.46 V | 0.47 V | 0.50 V |
|---|---|---|---|---|---|---|
| Transistors | -106.6 dBc | -96.2 dBc | -84.2 dBc | -78.3 dBc | -71.7 dBc | -58.9 dBc |
| Model | -121.5 dBc | -102.2 dBc | -87.7 dBc | -83.9 dBc | -77.0 dBc | -48.6 dBc |

The model breaks about 10 mV of amplitude later than the transistors and reads about 6 dB
better from 0.40 V up, so it misses the 3 dB we seek at 0.46 V. A table of the whole sweep,
past the tracked range, gave the same figures up to 0.47 V, so the cut at the range is not the
cause. The model settles every phase with the loop crossover and margin measured at vcm, while
the real OTA loses both as its gain falls near the edge of its range, and this is the likely
cause. It was not run, and the gap stays open (`model_thd_large_amplitude`). At 0.50 V the model
reads worse than the transistors, because beyond its table an OTA has no gain left.

The run at 0.46 V with its floor (table above) reads -78.3 dBc, 49 dB over a floor of -127.2
dBc at reltol 1e-4, and its shorter search run gave the same figure within 0.01 dB.

At 0.25 V the second harmonic is 1.29 uV at tt and at the hot end with the low supply alike,
within 0.05 dB, so it does not come from the OTAs' headroom. Its source was not looked for.
