# Solver error on the sampled whole-filter output

The first whole sign-off run voided `response` at ff_hot and `strays` at tt, because the idle
output drifted by 215 and 147 uV over the 20-period window. The circuit had settled. At
ngspice's default reltol of 1e-3 the adaptive time step differs from period to period, and the
sampled output carried about 40 uV of period-to-period noise and a bias near 0.5 mV against a
run at reltol 1e-4 (60-period runs compared by hand at tt). The passband error read 0.09 dB
where the tighter run reads 0.006 dB.

We set reltol to 1e-4 in the whole-filter decks (`response`, `strays`, `settling`), which
brings the noise to about 6 uV, and the drift is now taken between the means of the first and
last five periods of the window. The cost is a transient about five times longer.

## Shorter runs tried

Runs of `response` at tt on 2026-12-23 on a loaded machine, before the bias and OTA mends
(CPU seconds of one ngspice thread):

| Run | CPU s | Passband error | f-3dB error | Drift |
|---|---|---|---|---|
| 100 idle periods, reltol 1e-4 (the bench) | 1594 | 0.0076 dB | -0.026% | 0.16 uV |
| 70 idle periods, reltol 1e-4 | 1446 | 0.0071 dB | -0.007% | -2.18 uV |
| 70 idle periods, reltol 1e-4, gear | 1516 | 0.0061 dB | 0.002% | -0.01 uV |
| 70 idle periods, reltol 2e-4 | 1032 | 0.0139 dB | 0.042% | 2.51 uV |
| 70 idle periods, reltol 1e-4, 100 ns largest step | 1134 | 0.0063 dB | -0.003% | 1.02 uV |

The reltol 2e-4 run at ff_hot was refused for 22.9 uV of drift over the idle window, so the
bench keeps 100 idle periods at reltol 1e-4. The 100 ns step was not run at the other corners.
