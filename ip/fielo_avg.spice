* fielo_avg: RC average of vctrl with a settle bypass
.subckt fielo_avg vdd vss in out settle vref

* settle inverter
Xpi settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xni settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* averaging resistor, about 1 Mohm in four segments
Xr1 in  ra  vss sky130_fd_pr__res_high_po w=0.35 l=248 $ narrowest poly keeps the length down
Xr2 ra  rb  vss sky130_fd_pr__res_high_po w=0.35 l=248
Xr3 rb  rc  vss sky130_fd_pr__res_high_po w=0.35 l=248
Xr4 rc  out vss sky130_fd_pr__res_high_po w=0.35 l=248

* 10 pF
Xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc4 out vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3

* hold switch, in to vref
Xnh in settle vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for Ron at ss_cold, injection on vctrl still under 1 mV
Xph in settleb vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass switch, in to out
Xnb in settle out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb in settleb out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fielo_avg
