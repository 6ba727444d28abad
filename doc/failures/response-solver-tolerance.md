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

## Time-out after the extracted integrator 3 and the wider OTA

With the extracted integrator 3 in the filter and the 1.27 times wider OTA, `response` at tt
took 2108 CPU seconds (35 minutes) on one ngspice thread, and in the whole run of CI on
2026-12-23 all three corners ran past the bench's 40-minute time-out on an 8-core machine that
carried two more ngspice runs. Runs on 2026-12-23 on commit f7f4caf, six at a time on the
8-core machine (`signoff sim ... response`, CPU seconds from `/usr/bin/time`):

| Run | Corner | CPU s | Passband error | f-3dB error | Attenuation at 200 kHz | Drift |
|---|---|---|---|---|---|---|
| 100 idle, 200 record (the bench then) | tt | 2108 | 0.01274 dB | -0.0013% | 39.985 dB | -0.09 uV |
| 100 idle, 200 record | ss_cold | 2210 | 0.01274 dB | -0.0157% | 39.947 dB | 0.13 uV |
| 100 idle, 200 record | ff_hot | 2037 | 0.01507 dB | -0.0332% | 39.964 dB | -0.62 uV |
| 70 idle, 120 record | tt | 1450 | 0.01303 dB | -0.0005% | 40.011 dB | 0.23 uV |
| 70 idle, 120 record | ss_cold | 1466 | 0.01331 dB | -0.0001% | 39.939 dB | -0.48 uV |
| 70 idle, 120 record | ff_hot | 1408 | refused: 45.0 uV of drift over the idle window | | | |

70 idle periods do not hold the drift check at ff_hot. The record was then cut on the data of
the 200-period runs: their post script was run again with `lecsa_record` set lower, which reads
the first periods of the same waveform.

| Record | tt passband, f-3dB, 200 kHz | ss_cold | ff_hot |
|---|---|---|---|
| 200 | 0.01274 dB, -0.0013%, 39.985 dB | 0.01274 dB, -0.0157%, 39.947 dB | 0.01507 dB, -0.0332%, 39.964 dB |
| 120 | 0.01249 dB, -0.0059%, 39.965 dB | 0.01263 dB, -0.0141%, 39.922 dB | 0.01498 dB, -0.0353%, 39.965 dB |
| 100 | 0.01245 dB, -0.0072%, 39.975 dB | 0.01264 dB, -0.0136%, 39.929 dB | 0.01498 dB, -0.0358%, 39.968 dB |

A record of 100 periods (about eleven of the slowest pole's time constants) moves the passband
error by at most 0.0003 dB, the f-3dB error by at most 0.006% and the attenuation by at most
0.02 dB, each far under a tenth of its margin (0.029 dB, 0.3% and 1 dB). The bench now runs 100
idle and 100 recorded periods, two thirds of its former length, and its time-out is 60 minutes.
The offset, drift and supply current come from the idle window and do not change.
