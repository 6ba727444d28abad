# Slow DC sweep of the OTAs under the sign-off start-up file

The first OTA deck of the model bench held all nine OTAs and three bias blocks and swept each
OTA's forced output in 5 mV steps at reltol 1e-6, vntol 1e-9 and abstol 1e-15. Inside
`signoff sim` it took 9 minutes at tt, where the same deck run by hand took seconds. The
start-up file that signoff gives ngspice sets `ngbehavior=hsa`, and under it ngspice took
dynamic gmin stepping at every point of the sweep (202 notes for 101 points, against 14 in the
whole deck without the file). abstol 1e-15 alone took the deck to minutes even without the file.

The DC transfer now has a deck of its own with one bias block and the three OTAs, one
bench-side controlled source moves all three forced outputs with a single sweep, the step is
10 mV (101 points, so that a range near 0.1 V still holds enough points for the fit) and abstol
is the default. With the file in place the loop deck and the transfer deck take about 10 s
each at tt.
Against 5 mV steps at abstol 1e-15 the input difference changed by under 0.04 uV at reltol
1e-6 and vntol 1e-9, and by up to 0.32 uV at reltol 1e-5, so reltol stays at 1e-6.
