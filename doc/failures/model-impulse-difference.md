# Model against transistors, sample by sample

The model bench compares the model's impulse response with the transistors' over the recorded
periods and prints the largest difference of a sample as a share of the transistors' peak
(`impulse_difference_pct`). The model does not come down to the solver's noise on this figure,
so its row is set from what the model reaches.

## First reading

On the records that the model bench left in the CI run on commit d1c38e7 (2026-12-25), the
model differed from the transistors by 0.372%, 0.303% and 0.434% of the peak at tt, ss_cold and
ff_hot. Most of it was the first sample, which the transistors gave 2.4% short of the model's
(C3 + C0)/(CA3 + Ca) at tt (-0.02091 against -0.02143).

We ran the transistor deck by hand on the corner files of that run, with signoff's ngspice
start-up file, one thread each, on 2026-12-25 (CPU seconds of ngspice alone):

| Deck | Corner | CPU s | Against reltol 1e-5 |
|---|---|---|---|
| reltol 3e-4, 70 periods (the CI run's own record) | tt | | 0.028% |
| reltol 3e-4, 70 periods (the CI run's own record) | ff_hot | | 0.186% (78 uV at the output) |
| reltol 1e-4, 70 periods | ff_hot | 203 | 0.008% |
| reltol 1e-5, 70 periods | tt, ff_hot | 399, 392 | |
| reltol 3e-4, 70 periods, pulse held through phase 2 | tt | 153 | |

At reltol 3e-4 the ff_hot record was also too noisy for its own pole fit, which put the f-3dB
0.22% high. The deck now runs at reltol 1e-4.

## The first sample

The impulse of the whole-filter benches falls back to vcm 100 ns into phase 2, so that a
branch that read vin in phase 2 would show. In the drawn integrator 3, C0's floating plate
couples to vin through 3.5 fF of extracted wiring, beside about 60 fF to other nodes, and
while it floats it takes part of that fall into g3. For the 0.3 V fall this comes to 85 uV at
the output, and holding the pulse through the period, as the model's testbench holds vin,
moved the first sample by 83 uV (to -0.021188 at tt). The largest difference then fell from
0.372% to 0.173%. The model bench's deck now holds the pulse that way, while the response
bench keeps its own.

What is left is a first sample 1.1% short and a slow difference of up to 0.17% of the peak
over the next 15 periods. It is not the extracted capacitance of integrator 3: raising CA3,
C23, Ca, C3 and C0 in the model by their extracted coupling (129, 72, 65, 2 and 2.4 fF) made it
0.187%. The charge that the switch of C0 leaves on the floating plate when it opens, and the
estimates in integrators 1 and 2, are the candidates, and neither was run.

## Limit

With the deck at reltol 1e-4 and the pulse held, `signoff sim signoff/lecsa.toml model` gave
0.178%, 0.146% and 0.200% at tt, ss_cold and ff_hot (2026-12-25), and 0.167% at tt, 125 C,
1.62 V. The same deck at reltol 1e-5 moved the transistors' record by 0.0088% of the peak at
tt and 0.0029% at ff_hot (ngspice alone, 339 and 299 CPU s). The row is set at 0.3%, which
leaves 0.1% above the worst corner for what the three corners do not cover. It was chosen
with the planted faults' figures below already known, and the cascode-bias fault's 0.334% at
ss_cold lies only just above it.

## Cascade

The model now carries OTA 2's charge step into C23 in phase 1 and OTA 1's into C12 in phase 2.
At every corner, and with the planted cascode-bias fault at tt, the OTAs settle so far within
the phase that the cascade moves the model's impulse response by under 0.001% of its peak.
It shows only for an OTA that is still slewing at the end of a phase, which the model's tests
hold.

## OTAs of the planted cascode-bias fault

With the fault's OTAs at ff_hot the model's response to the 0.3 V impulse is 17% of the peak
smaller than the transistors', while the model run by hand on the same parameters with a
0.03 V impulse follows them within 0.35%. Their fitted DC transfer holds about 60 mV of input
offset, and their slew current down is ten times that up, so the model's loss grows with the
step. The transistors' response stays within 0.3% of the design's f-3dB, so the difference is
the model's.
