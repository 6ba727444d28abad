.subckt lecsa_tgc a b onh onb vdd vss

* Transmission gate for a node that stays at vcm. Its NMOS gate is a lifted phase line
* (vcm plus about 0.9 vdd while on) shared with the other constant-level switches.
xmn a onh b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as lecsa_tg, 1.5 kohm at ss_cold
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ as lecsa_tg, so both kinds inject alike

.ends lecsa_tgc
