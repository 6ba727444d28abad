* a folded cascode cut down to its output branch and one booster leg
.subckt lecsa_ota inp inn out ib vdd vss
xmsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2
xmcp2 out gbp fold2 fold2 sky130_fd_pr__pfet_01v8
+ w=75 l=0.5 $ cascode, continued
xmcn2 out gbn sn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 $ nmos cascode
xmmr2 sn2 mir vss vss sky130_fd_pr__nfet_01v8 w=36 l=2
xmbpm2 gbp bpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmbnm2 gbn bnd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
.ends lecsa_ota

.subckt other a b
r1 a b 1k
.ends other
