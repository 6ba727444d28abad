# Model OTA transfer beyond its range

The first cut of `model/lecsa_model.sv` carried each OTA's fitted DC transfer on past the
edge of its output range as a straight line with the slope at the edge. With the cascode bias
diode of the OTA drawn at l=0.5 in place of 3.2 (the planted fault
`tests/faults/ota_cascode_bias_length.patch`), OTA 1 tracks its forced output over only
0.119 V about vcm at tt, yet the model gave -72.5 dBc of THD at 0.5 Vpp and passed its row,
because the straight line still had about 50 dB of gain where the OTA has none.

Beyond the edge the output of a real OTA stops, while the input difference grows by as much as
the output is pushed. The model now takes the input difference beyond the range to grow one
for one with the output, so the OTA has no gain left there. The same fault then gives -26.0
dBc. The healthy OTA at tt tracks the whole sweep of vcm +- 0.5 V, and its figures did not
move.

Both figures come from the OTA parameters of that corner run through
`model/model_bench.py`'s fit and the model by hand, outside signoff, on 2026-12-23. The model
test `test_output_range_below_the_swing_shows_in_thd` holds the new behaviour.
