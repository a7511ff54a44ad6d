* fielo_bias: constant-gm and temperature-compensated bias currents
.subckt fielo_bias vdd vss ib_fe ib_cp ib_ilro ib_vco vref

* beta multiplier
Xbn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
Xrb ns vss vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 65 kohm for 1.27 uA a branch
Xbp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier start-up
Xbsu1 bsm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two long devices keep the idle pull-up near 0.1 uA
Xbsu2 bsu vss bsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsense bsu ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbkick pg bsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm outputs
Xofe ib_fe ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
Xocp ib_cp ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA

* Vgs over resistor reference
Xvn1 vy vx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so vx stays low enough for 1.62 V at 0 C
Xrv vx vss vss sky130_fd_pr__res_high_po w=0.35 l=560 $ about 520 kohm, 1.2 uA
Xvn2 vz vy vx vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvp1 vz vz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom, |Vtp| is near 1 V at ss cold
Xvp2 vy vz vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvcomp vy vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole on the gain node, the loop rings without it at 1.98 V

* reference start-up
Xvsu1 vsm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvsu2 vsu vss vsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvsense vsu vx vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ must beat the pull-up at vx near Vtn
Xvkick vz vsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a strong kick starves Xvn2 and latches

* ring tail currents, PTAT plus CTAT
Xilp ib_ilro pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PTAT part, 0.64 uA
Xilz ib_ilro vz vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ CTAT part, 0.38 uA, ratio set on the ring's drift
Xvcp ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvcz ib_vco vz vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* VCO control replica for vref
Xrfp vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrfz vref vz vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xrfn vref vref vrs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the VCO's control device
Xrfr vrs vss vss sky130_fd_pr__res_high_po w=0.35 l=176 $ four times the VCO's source resistor
.ends fielo_bias
