# Start-up settling in the model bench's transistor impulse

The model bench needs the transistors' f-3dB at each corner from its own whole-filter impulse,
and the `response` bench's way of taking it (100 idle periods at reltol 1e-4) costs about 1400
CPU seconds a corner. A first cut ran 20 idle periods at ngspice's default reltol and took the
baseline as the mean of the last ten idle samples. At tt it read an f-3dB of 50459 Hz, 0.21%
under the 50567 Hz of the `response` bench, and moving the baseline window by five periods
moved it by 0.24%.

The cause is the filter's own settling, not only the solver. The integrators start at vcm and
settle to the offset with the time constants of the three poles, so 20 or 30 idle periods leave
a decaying error of 60 to 190 uV under the impulse. A plain mean takes it as a constant, and the
sum of what is left changes the DC gain of the record.

We now fit a constant and the modes of the design file's three poles to the idle samples from
period 3, and take their extension off the record (`impulse_from_samples` in
`model/model_bench.py`). The deck runs 20 idle periods at reltol 3e-4. The record was then cut
from 110 to 50 periods, because the fault reruns the bench at every corner and the CI time on
2 cores was short of room: from the fourth period on the response is the poles' modes alone,
so the bench carries the record on to 200 periods from a fit of them over periods 25 to 49
(`extend_tail`).

## Runs

Plain ngspice on the tt header and cells of a model bench run folder, outside signoff, so
without its start-up file, one thread each on the 8-core machine with up to five other runs, on
2026-12-23 (CPU seconds from `/usr/bin/time`). The reference is 50567.0 Hz from the `response`
bench at tt in the same day's three-corner run.

| Deck | CPU s | Mean of last 10 idle | Free-response fit from period 3 |
|---|---|---|---|
| 20 idle, default reltol | about 150 | 50459 Hz (-0.21%) | 49874 Hz (-1.37%) |
| 40 idle, default reltol | 157 | 50635 Hz (+0.13%) | 50384 Hz (-0.36%) |
| 30 idle, reltol 1e-4 | 423 | 50470 Hz (-0.19%) | 50561 Hz (-0.01%) |
| 30 idle, reltol 3e-4 | 303 | 50478 Hz (-0.18%) | 50569 Hz (+0.005%) |
| 20 idle, reltol 3e-4 (the bench) | 283 | 51190 Hz (+1.23%) | 50569 Hz (+0.004%) |
| 20 idle, reltol 6e-4 | 225 | 50991 Hz (+0.84%) | 50416 Hz (-0.30%) |

At the default reltol the period-to-period solver noise (about 40 uV) spoils the fit's
extension, so the fit needs reltol 3e-4 or tighter. The first row ran inside `signoff sim`.
The other corners were not run in this comparison; the bench's own figures at every corner are
in the README.

## Record cut

Runs of the deck with 110 recorded periods at tt on 2026-12-23, each with signoff's ngspice
start-up file, and the f-3dB of the same waveform read again with the record cut and carried on
by the tail fit:

| Deck | CPU s | 110 periods | 70 | 60 | 50 (the bench) | 40 |
|---|---|---|---|---|---|---|
| 50 ns step, reltol 3e-4, inside `signoff sim` | about 280 | 50528.1 Hz | 50538.2 | 50539.7 | 50547.2 | 50547.9 |
| 100 ns step, reltol 3e-4 | 304 | 50563.5 Hz | 50568.4 | 50564.9 | 50549.0 | 50549.4 |
| 100 ns step, reltol 2e-4 | 346 | 50552.1 Hz | 50557.7 | 50558.6 | 50561.8 | 50561.9 |

The cut moves the f-3dB by at most 0.04%, within the 0.07% that the three solver settings
spread over, against the row's 2%. The 100 ns step saved no time and is not used.
