* fielo_vco: current-starved ring with a scaled trim tail and a degenerated control device
.subckt fielo_vco vdd vss vctrl t0 t1 t2 t3 ib out

* tail mirror, 0.65 of the ILRO's at every code
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbase tail ib vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38
Xtrim0 leg0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtrim1 leg1 ib vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xtrim2 leg2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xtrim3 leg3 ib vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xswitch0 tail t0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch1 tail t1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch2 tail t2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitch3 tail t3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control current
Xctrl tail vctrl csrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrs csrc vss vss sky130_fd_pr__res_high_po w=0.35 l=44 $ about 42 kohm, keeps 42 MHz at 1.1 V on the slow corner

* ring, as in fielo_ilro
Xp1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 n2 n1 tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 n3 n2 tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn3 n1 n3 tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy n1 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off, loads n1 like the ILRO's injection device

* level-restoring buffer
Xbufp1 buf1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufn1 buf1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufp2 out buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufn2 out buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fielo_vco
