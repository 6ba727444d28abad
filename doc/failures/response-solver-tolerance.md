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
