.subckt lecsa_boost ref on onb boost vdd vss

* One lifted phase for every switch whose nodes stay at vcm (virtual grounds and the vcm
* side of each branch). Its charge comes from the reference, so no virtual ground pays for
* the lift, and those switches need no bootstrap of their own.

* BOOTSTRAP CAPACITOR
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ met3 on bot; 0.5 pF, ten times the line, so boost reaches about 0.9 vdd above ref

* RECHARGE, OFF PHASE
* The n-well of xmc and xmt is tied to top, which is the highest node of the cell while on.
xmc vdd boost top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ refills 0.5 pF well inside the off phase
xmb bot onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ weaker than xms, so boost falls before bot leaves ref

* LIFT, ON PHASE
xmt top z boost top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lifts about 60 fF of line in a few ns
xms bot boost ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries the bottom plate to ref

* LIFT GATE
xmzp z on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xmzn z on bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xmzg z boost bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds z at bot for the whole phase

* LINE DISCHARGE
* The cascode at vdd keeps up to 2 vdd on the line away from the oxide of xmg.
xmgc boost vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ line falls in about 1 ns
xmg mid onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PARASITIC ESTIMATES
cbot bot vss 26f    $ mim bottom plate (5% of 0.5 pF) and wire
ctop top vss 6f     $ n-well of xmc and xmt, and wire

.ends lecsa_boost
