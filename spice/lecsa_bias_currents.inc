* Design currents of the bias outputs at tt, two, four and six core mirror units of 2.5 uA. The
* benches take their bias guards from here: an output under half its design current has not
* started, and the bench then prints no figure.
.param ib1_design = 5u
.param ib2_design = 10u
.param ib3_design = 15u
.csparam ib1_design = {ib1_design}
.csparam ib2_design = {ib2_design}
.csparam ib3_design = {ib3_design}
