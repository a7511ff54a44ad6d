* fielo_fe: two current-reuse inverter stages with resistive self-bias
.subckt fielo_fe vdd vss in out ib

* bias
Xmd  ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA reference, weak inversion so the heads saturate at about 0.1 V

* stage 1
Xcc1 x1  in  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.4 pF, with Rf1 the dominant pole of the stage 1 loop
Xmh1 vs1 ib  vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 7.5 times the reference, 15 uA
Xcb1 vs1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF, 9 pF gains under 0.2 dB
Xmp1 o1  x1  vs1 vs1 sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ro sets the gain, a longer L starves the head at ss_cold
Xmn1 o1  x1  vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low Vt lowers the self-bias point, so the head stays saturated at ss_cold
Xrf1 o1  x1  vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm, far above ro so it barely loads the output

* stage 2
Xcc2 x2  o1  sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF, kept small because it loads stage 1 and its loop
Xmh2 vs2 ib  vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xcb2 vs2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
Xmp2 out x2  vs2 vs2 sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmn2 out x2  vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrf2 out x2  vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 0.5 Mohm, lower than Rf1 to flatten 25 to 45 MHz

.ends fielo_fe
