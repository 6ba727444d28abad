.subckt lecsa vin vout vcm clk vdd vss
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss lecsa_clkgen
xbias ib1 ib2 ib3 vdd vss lecsa_bias

* LIFTED PHASES FOR THE CONSTANT-LEVEL SWITCHES
xboost1 vcm p1 p1b p1h vdd vss lecsa_boost
xboost1d vcm p1d p1db p1dh vdd vss lecsa_boost
xboost2 vcm p2 p2b p2h vdd vss lecsa_boost
xboost2d vcm p2d p2db p2dh vdd vss lecsa_boost
xint1 vin v2 v1 vcm ib1 p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int1
xint2 vin v1 vout v2 vcm ib2 p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int2
xint3 vin v2 vout vcm ib3 p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd vss lecsa_int3

* WIRE LOAD ESTIMATES
* phase lines run past all three integrators
cwp1 p1 vss 40f
cwp1b p1b vss 40f
cwp1d p1d vss 40f
cwp1db p1db vss 40f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
cwp2d p2d vss 40f
cwp2db p2db vss 40f
cwp1h p1h vss 40f
cwp1dh p1dh vss 40f
cwp2h p2h vss 40f
cwp2dh p2dh vss 40f
cwv1 v1 vss 20f
cwv2 v2 vss 30f
cwvout vout vss 30f
cwvin vin vss 30f
.ends lecsa
