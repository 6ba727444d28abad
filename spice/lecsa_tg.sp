.subckt lecsa_tg a b on onb vdd vss

* SWITCH
* While on, g sits at a plus the stored vdd, so the NMOS resistance holds over the swing.
xmn a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 1.5 kohm at ss_cold against 4 kohm
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum, its charge moves with the level

* BOOTSTRAP CAPACITOR
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07     $ 100 fF, g stays 0.77 vdd above a with cap low at ss, -40 C (50 fF left 0.62 vdd); met3 on the driven plate

* RECHARGE, OFF PHASE
* The n-well of xmc and xmt is tied to top, which is the highest node of the cell while on.
xmc vdd g top top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ refills top in about 1 ns
xmb bot onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, so g falls before bot leaves a

* LIFT, ON PHASE
xmt top z g top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ g rises in 0.4 ns
xms bot g a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ carries the bottom plate to a

* LIFT GATE
* xmzn pulls z down at the start of the phase, and xmzg then holds z at bot. Without xmzg, z is
* coupled up with top and leaves xmt almost off, so g would hold only by its own charge.
xmzp z on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xmzn z on bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xmzg z g bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum

* GATE DISCHARGE
* The cascode at vdd keeps up to 2 vdd on g away from the oxide of xmg.
xmgc g vdd mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ g falls in 0.15 ns
xmg mid onb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmgc

* This cell is drawn inside integrator 3, so it holds no plain capacitor. The schematic
* integrators add its wire and bottom-plate estimates by hierarchical name.

.ends lecsa_tg
