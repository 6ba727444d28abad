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
