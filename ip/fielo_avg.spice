* fielo_avg: RC average of vctrl, preset while settle is high and held while hold is high
.subckt fielo_avg vdd vss in out settle vref hold

* averaging resistor, about 1 Mohm in four segments
Xr1 in  ra  vss sky130_fd_pr__res_high_po w=0.35 l=248 $ narrowest poly keeps the length down
Xr2 ra  rb  vss sky130_fd_pr__res_high_po w=0.35 l=248
Xr3 rb  rc  vss sky130_fd_pr__res_high_po w=0.35 l=248
Xr4 rc  rd  vss sky130_fd_pr__res_high_po w=0.35 l=248

* Hold switch: opens the resistor from the preamble's end to the word's end, so the
* threshold keeps the preamble's mean over runs of equal bits. A transmission gate,
* because near 0.9 V at ss_cold neither device alone conducts well. At 4 um the pair is
* still about 70 kohm there (7 % of the 1 Mohm), and its channel charge, of opposite
* sign in the two devices, moves the 10 pF by a fraction of a millivolt.
Xhn rd holdb out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhp rd hold  out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 10 pF
Xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc4 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3

* Hold: a unity-gain follower from vref onto vctrl, on only while settle is high. The
* operating point leaves vctrl anywhere between the rails (settle is low until the logic
* runs), and vref alone is a replica node of under 1 uA, too weak to pull the loop
* filter's 13.5 pF to it within the settle phase.
Xhtail hcs vref hts vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 uA, to slew 13.5 pF by a volt in a few us
Xhon hts settle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhin1 hmirror vref hcs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhin2 in in hcs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhld1 hmirror hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhld2 in hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhoff hmirror settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Unity-gain follower from in to out, on only while settle is high. It brings the
* 10 pF to vctrl without loading the loop filter, where a switch would not conduct
* near 0.9 V at ss_cold. The tail takes its gate from vref, a gate voltage of the
* VCO's control device.
Xtail cs vref ts vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 uA, to slew 10 pF by a volt in a few us
Xon ts settle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin1 mirror in cs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large for a 3 sigma offset under 5 mV
Xin2 out out cs vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the mirror node sits high enough for Xin1 at ss_cold
Xld2 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xoff mirror settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fielo_avg
