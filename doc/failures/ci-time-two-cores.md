# CI time on two cores

## Cause

The first whole run of CI on the constant-gm bias (`.ci/run` on a clean clone of commit
13a9bad, 2026-12-24, HOME empty, `taskset -c 0,1`) took 116.4 minutes of wall time and 12,207
CPU seconds, against the 120 minutes that a two-core machine allows. The same commit on six
cores at the same time took 70.8 minutes and 15,614 CPU seconds. The 6-core figures from that
run, in seconds of wall time of one ngspice thread each, six at a time:

| Bench | CPU s |
|---|---|
| `response`, tt / ss_cold / ff_hot | 2004 / 2139 / 1961 |
| `strays`, tt, two runs of 160 us | 2172 |
| `model`, tt / ss_cold / ff_hot (most of it the transistor impulse) | 525 / 636 / 490 |
| the planted fault read by `thd`, which runs `model` again at three corners | about 1200 |
| `offset_filter`, two samples | 683 / 672 |
| `powerup`, three corners | 864 |
| `settling`, nine runs | 1139 |

The commit of the last CI run before the constant-gm bias (0401406) ran 20 us of `response`
at tt in 138 s on this machine, the current design in 166 s with as many time points (8632
and 8629). The rest of the growth is the rows added since (the crossings, `powerup`) and the
machine: the same 0401406 deck took about 3 s a simulated microsecond in its CI run on
2026-12-23, and 6.9 s here.

## Fix

- Every whole-filter and integrator transient deck (`response`, `strays`, `offset_filter`,
  `settling`, `model_impulse`, `thd_transistors`) uses ngspice's KLU solver, as `powerup`
  already did. On 20 us of `response` at tt it took 133 s against 163 s, and moved the output
  sampled at the end of each phase 2 by at most 4.2 uV in the first period and 1.8 uV after,
  under the solver's own 6 uV of noise at reltol 1e-4. `signoff sim` at tt then gave
  `settling_int3` 0.00048% (0.00072% in the CI run) in 59 s a run against about 90, and the
  `model` bench `model_f3db` -0.054% (-0.013%) and THD -101.6 dBc (the same) in 265 s.
- `strays` records 60 periods after the impulse instead of 100. Its post script, run again
  on the 100-period records of the CI run with the record cut, gave a passband shift of
  0.00108, 0.00083 and 0.00057 dB for 100, 80 and 60 periods, against a limit of 0.05 dB; both
  runs lose the same tail. Each of its two runs is 120 us instead of 160.

After the fix, `.ci/run` on a clean clone of commit 62ab03c (2026-12-24) took 102.0 minutes of
wall time and 10,920 CPU seconds on two cores, and 56.2 minutes on six cores at the same time.
