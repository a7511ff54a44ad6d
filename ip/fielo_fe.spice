* fielo_fe: two current-reuse inverter stages with resistive self-bias, the second one clamped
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

* clamp reference, a replica of the stages' self-bias point
Xrh  vsr ib  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the reference, 1 uA, a fifteenth of a stage
Xrp  mid mid vsr vsr sky130_fd_pr__pfet_01v8 w=2.67 l=0.18 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
Xrn  mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wider than a fifteenth of 12, because the narrow device runs weak; mid sits within 15 mV of out at every corner
Xcm  mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clamp levels, bp and an about 0.33 V either side of mid
Xsb  bp   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, half to Rcp and half to Xdp
Xsg1 sg   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers stacked, 0.5 uA
Xsg2 gn   ib   sg  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsr1 sr   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA into the sinks' diode
Xsr2 nref ib   sr  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnr  nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkg  gp   nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xka1 an   nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 0.5 uA for Rcn and 0.5 uA from Xdn
Xka2 an   nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrcp bp  mid vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 0.65 Mohm at 0.5 uA; a shorter one compressed -51 dBm at ss_hot by 7 percent, which the squelch reads
Xrcn mid an  vss sky130_fd_pr__res_high_po w=0.35 l=650
Xdp  gp   gp   bp  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of Xfp2 at a quarter of its width, so gp is bp less one Vgs
Xdn  gn   gn   an  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of Xfn2, its source at an as Xfn2's is at out
Xcgp gp  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the gate while the clamp conducts
Xcgn gn  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* stage 2 clamp, from out back to x2
Xfp2 x2  gp  out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts 2 uA with out at bp and ten times that 85 mV above, so the stage's own gain holds out there
Xfn2 x2  gn  out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the same below an; off with no drop at rest, so the small-signal gain is kept

.ends fielo_fe
