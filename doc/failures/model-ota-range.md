# Model OTA range and the planted fault

## Transfer beyond the range

The first cut of `model/lecsa_model.sv` carried each OTA's fitted DC transfer on past the
edge of its output range as a straight line with the slope at the edge, so an OTA whose range
had shrunk still had about 50 dB of gain beyond it in the model. Beyond the edge the output of
a real OTA stops, while the input difference grows by as much as the output is pushed. The
model now takes the input difference beyond the range to grow one for one with the output, so
the OTA has no gain left there. The model test `test_output_range_below_the_swing_shows_in_thd`
holds this.

## Offset read as range

The bench first took an OTA's range as the forced outputs that the OTA held within 1 mV. That
error includes the OTA's offset. A planted fault with the PMOS cascode bias diode xmdpc drawn
at l=0.5 in place of 3.2 gives OTAs of about 53 dB with 1 mV of offset, and the bench read
their range as 0.12 V at tt (THD -26 dBc) and refused the ff_hot corner, where the OTA held no
point within 1 mV. The whole CI run on commit 57359c9 failed on that refusal, because a fault
with a corner that gives no value is not caught.

The error is now taken against its value at vcm, and the fit covers the run of held points
around vcm. The same fault then keeps 0.34 to 0.46 V of range and gives -71.0 to -72.6 dBc over
the three corners, within the 60 dBc row, so it cannot stand as the planted fault. Lengths of
0.32 and 0.4 for xmdpc gave the same, and so did xmlg3 at l=5 to 12 (-72.8 to -81.2 dBc at
tt): the THD stays near -72 dBc until the range falls below the swing, then it breaks.

The planted fault is now xmlg3, the leg that feeds the NMOS cascode bias diode, drawn at l=16
in place of 2 (`tests/faults/ota_cascode_bias_current.patch`). By the bench's fit and the model
run by hand, it takes OTA 1 to 46 dB and 0.19 V of range at tt and gives -23.6, -33.8 and -12.6
dBc at tt, ss_cold and ff_hot. At l=20 the ff_hot loop of OTA 3 shows a 93 degree margin, which
the two-pole loop of the model cannot take, and the bench refuses it. The sweep step went from
20 to 10 mV so that a range near 0.1 V still holds enough points for the fit.

The figures come from the OTA decks of `model/model_bench.py` run by hand on the corner files
of a model run, with signoff's ngspice start-up file, on 2026-12-23.

When both cascode gates moved to replica stacks, xmlg3 was removed, and the planted fault moved
to xmrs, the leg that feeds the NMOS cascode's replica stack, drawn at l=16 in place of 2 in the
same patch file. The model's THD on a patched copy reads -18.6, -19.3 and -13.5 dBc at tt,
ss_cold and ff_hot (`signoff sim` of the model bench, 2026-12-24), so the row fails at every
corner; the patch's first lines give the figures.

## DC transfer as a table

At 125 C, 1.62 V and vcm 0.81 V the whole-filter transistor runs at tt reach -80 dBc of THD
only at 0.46 V of input amplitude (-78.3 dBc, against -84.2 at 0.45 V and -71.7 at 0.47 V).
There OTAs 2 and 3 swing about 0.56 and 0.54 V about vcm, beyond the ±0.5 V sweep that the
degree-7 polynomial was fitted to. Over a ±0.7 V sweep the same polynomial lost the gain at
vcm (68 to 70 dB, with 43 to 50 uV of residual) and put the model 8.5 dB worse than the
transistors at 0.46 V. No polynomial of that order follows the flat middle of the gain-boosted
OTA and its edge together.

The bench now sweeps ±0.7 V and hands the model the measured points of each OTA's tracked
range as a table (`otaK_n`, `otaK_vI` for the output and `otaK_dI` for the input difference).
The model takes a cubic Hermite curve through the points, with slopes held to keep it monotone,
and beyond the table the OTA has no gain left as before. A table that is not monotone, or a
point that is missing, repeated or beyond the count, stops the model. On a smooth transfer in
the bench's 10 mV steps the curve differs from the same transfer in 1 mV steps by harmonics
below -130 dBc at 0.5 Vpp, and for a cubic transfer it gives the polynomial model's THD within
0.01 dB (`tests/test_model.py`). The gain figure is now the slope at vcm of a cubic fitted over
±0.1 V.

`signoff sim signoff/lecsa.toml model` on 2026-12-25 gave the following (ranges are the lower
and upper ends of the table about vcm):

| Corner | THD (dBc) | Impulse difference | f-3dB against transistors | Range of OTA 1, 2, 3 (V) | Gain of OTA 1, 2, 3 (dB) |
|---|---|---|---|---|---|
| tt | -132.3 | 0.178% | +0.001% | -0.70/+0.70, -0.70/+0.70, -0.70/+0.69 | 110.2, 109.4, 107.7 |
| ss_cold | -131.6 | 0.146% | -0.001% | -0.70/+0.69, -0.70/+0.67, -0.68/+0.65 | 107.3, 106.8, 105.1 |
| ff_hot | -129.1 | 0.200% | +0.019% | -0.70/+0.70, -0.70/+0.70, -0.70/+0.70 | 111.1, 109.4, 107.2 |
| tt, 125 C, 1.62 V | -121.5 at 0.25 V | 0.165% | +0.011% | -0.64/+0.60, -0.59/+0.57, -0.55/+0.54 | 107.9, 105.6, 102.6 |

The sweep also solves at -40 C and 1.98 V on the ss and ff processes, where every OTA tracks
the whole ±0.7 V (the transfer deck run by hand with signoff's start-up file, 2026-12-25).

At tt, 125 C, 1.62 V and vcm 0.81 V the model's THD against amplitude is:

| Amplitude (V) | 0.25 | 0.40 | 0.45 | 0.46 | 0.47 | 0.50 |
|---|---|---|---|---|---|---|
| Model (dBc) | -121.5 | -102.2 | -87.7 | -83.9 | -77.0 | -48.6 |
| Transistors (dBc) | -106.6 | -96.2 | -84.2 | -78.3 | -71.7 | -58.9 |

The model figures at 0.25, 0.40 and 0.46 V come from `signoff sim` with `--corner tt` and
`--at` for temp, vdd, vcm and amp, and those at 0.45, 0.47 and 0.50 V from the model run by hand
on the parameters of the 0.46 V run. The model now breaks about 10 mV of amplitude later than
the transistors and reads 5.6 dB better at 0.46 V, so the static transfer alone does not set the
transistors' THD there. A table of the whole sweep, past the tracked range, gives the same
figures up to 0.47 V, so the cut at the tracked range is not the cause. The model settles every
phase with the loop crossover and margin taken at vcm, while near the edge of its range the
OTA's gain and so its crossover fall. That is the first candidate and was not run. At 0.50 V
the model is 10 dB worse than the transistors, because beyond the tracked range it takes the
OTA to have no gain at all.

The planted cascode-bias fault had been caught by the THD row because the polynomial, fitted
across the faulted OTAs' 45 mV of output offset, read -35.3 and -19.5 dBc at tt and ff_hot. With
the table the faulted OTAs keep 88 to 92 dB of gain at vcm and track -0.73 to +0.64 V, and the
model reads -104.9, -103.3 and -101.6 dBc at tt, ss_cold and ff_hot (CI run on commit ca7857c,
2026-12-25), so the THD row no longer sees the fault. The impulse row still does (0.334% at
ss_cold and 0.352% at ff_hot), and the THD row's miss stays in `signoff/pending`.
