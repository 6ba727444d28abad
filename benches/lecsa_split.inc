* Whole filter with each OTA apart from its network, for the stability and noise benches.
* Each OTA output reaches its network through a 0 V source with a current injector beside it
* (Tian's double injection); every bootstrapped gate is tied to a bench supply so that the
* switches of the frozen phase conduct in the operating point, where the bootstrap capacitors
* are open.
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 lecsa_clkgen
xbias ib1 ib2 ib3 vdd 0 lecsa_bias
xboost1 vcm p1 p1b p1h vdd 0 lecsa_boost
xboost1d vcm p1d p1db p1dh vdd 0 lecsa_boost
xboost2 vcm p2 p2b p2h vdd 0 lecsa_boost
xboost2d vcm p2d p2db p2dh vdd 0 lecsa_boost

* OTAS, BREAKS AND NETWORKS
xota1 inp1 g1 o1 ib1 vdd 0 lecsa_ota
vnoise1 vcm inp1 dc 0
vbreak1 o1 v1 dc 0 ac 0
ibreak1 0 o1 dc 0 ac 0
xnet1 vin v2 v1 g1 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd 0 lecsa_int1_net
rhold1 v1 g1 100meg noisy=0

xota2 inp2 g2 o2 ib2 vdd 0 lecsa_ota
vnoise2 vcm inp2 dc 0
vbreak2 o2 v2 dc 0 ac 0
ibreak2 0 o2 dc 0 ac 0
xnet2 vin v1 vout v2 g2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd 0 lecsa_int2_net
rhold2 v2 g2 100meg noisy=0

xota3 inp3 g3 o3 ib3 vdd 0 lecsa_ota
vnoise3 vcm inp3 dc 0
vbreak3 o3 vout dc 0 ac 0
ibreak3 0 o3 dc 0 ac 0
xnet3 vin v2 vout g3 vcm p1 p1b p1d p1db p2 p2b p2d p2db p1h p1dh p2h p2dh vdd 0 lecsa_int3_net
rhold3 vout g3 100meg noisy=0

* SAME WIRE ESTIMATES AS THE TOP LEVEL
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1d p1d 0 40f
cwp1db p1db 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2d p2d 0 40f
cwp2db p2db 0 40f
cwp1h p1h 0 40f
cwp1dh p1dh 0 40f
cwp2h p2h 0 40f
cwp2dh p2dh 0 40f
cwv1 v1 0 20f
cwv2 v2 0 30f
cwvout vout 0 30f
cwvin vin 0 30f

* ESTIMATES OF THE DRAWN CELLS
* lecsa_ota, lecsa_tg and integrator 3's network hold no plain capacitor, because integrator 3
* is drawn from them. Here the OTAs stand apart from their integrators, so their estimates are
* added here, with those of integrator 3's network, as its schematic carried them before.
cwout1 o1 0 20f
cwfold11 xota1.fold1 0 10f
cwfold21 xota1.fold2 0 10f
cwmir1 xota1.mir 0 10f
cwtail1 xota1.tail 0 10f
cwgbp1 xota1.gbp 0 5f
cwgbn1 xota1.gbn 0 5f
cwout2 o2 0 20f
cwfold12 xota2.fold1 0 10f
cwfold22 xota2.fold2 0 10f
cwmir2 xota2.mir 0 10f
cwtail2 xota2.tail 0 10f
cwgbp2 xota2.gbp 0 5f
cwgbn2 xota2.gbn 0 5f
cwout3 o3 0 20f
cwfold13 xota3.fold1 0 10f
cwfold23 xota3.fold2 0 10f
cwmir3 xota3.mir 0 10f
cwtail3 xota3.tail 0 10f
cwgbp3 xota3.gbp 0 5f
cwgbn3 xota3.gbn 0 5f
cwg3 g3 0 10f
cwr3 xnet3.r3 0 10f
cwl0 xnet3.l0 0 5f
cwl3 xnet3.l3 0 5f
cwl23 xnet3.l23 0 8f
cwlda xnet3.lda 0 8f
cbottom_ca3 vout 0 {lecsa_bottom_plate*9.297e-12}
cbottom_c0 xnet3.l0 0 {lecsa_bottom_plate*0.1999e-12}
cbottom_c3 xnet3.l3 0 {lecsa_bottom_plate*0.09997e-12}
cbottom_c23 xnet3.l23 0 {lecsa_bottom_plate*5.098e-12}
cbottom_cdamp xnet3.lda 0 {lecsa_bottom_plate*4.699e-12}
cbot_xs0in xnet3.xs0in.bot 0 6f
ctop_xs0in xnet3.xs0in.top 0 3f
cg_xs0in xnet3.xs0in.g 0 1f
cbot_xs3in xnet3.xs3in.bot 0 6f
ctop_xs3in xnet3.xs3in.top 0 3f
cg_xs3in xnet3.xs3in.g 0 1f
cbot_xs23in xnet3.xs23in.bot 0 6f
ctop_xs23in xnet3.xs23in.top 0 3f
cg_xs23in xnet3.xs23in.g 0 1f
cbot_xsdain xnet3.xsdain.bot 0 6f
ctop_xsdain xnet3.xsdain.top 0 3f
cg_xsdain xnet3.xsdain.g 0 1f

* BOOTSTRAPPED GATES AND LIFTED LINES
rtie_p1h p1h tie1 1meg noisy=0
rtie_p1dh p1dh tie1 1meg noisy=0
rtie_p2h p2h tie2 1meg noisy=0
rtie_p2dh p2dh tie2 1meg noisy=0
rtie_1_xs1in xnet1.xs1in.g tie1 1meg noisy=0
rtie_1_xs21in xnet1.xs21in.g tie2 1meg noisy=0
rtie_2_xs2in xnet2.xs2in.g tie1 1meg noisy=0
rtie_2_xs12in xnet2.xs12in.g tie2 1meg noisy=0
rtie_2_xs32in xnet2.xs32in.g tie1 1meg noisy=0
rtie_3_xs0in xnet3.xs0in.g tie1 1meg noisy=0
rtie_3_xs3in xnet3.xs3in.g tie1 1meg noisy=0
rtie_3_xs23in xnet3.xs23in.g tie1 1meg noisy=0
rtie_3_xsdain xnet3.xsdain.g tie1 1meg noisy=0
