* fielo_bias: constant-gm and temperature-compensated bias currents
.subckt fielo_bias vdd vss ib_fe ib_cp ib_ilro ib_vco vref

* beta multiplier, K = 4 in units of 6/12
Xbn1_1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ large units, the pair's offset over the resistor sets the current's spread
Xbn1_2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_1 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_3 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_4 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_5 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_6 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_7 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn2_8 pg ng ns vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrb ns vss vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 70 kohm, 0.77 uA a branch
Xbp1_1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion, so the mirror's offset barely moves the current
Xbp1_2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp1_3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp2_1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp2_2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp2_3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* beta multiplier start-up
Xbsu1 bsm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two long devices keep the idle pull-up near 0.1 uA
Xbsu2 bsu vss bsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbsense bsu ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbkick pg bsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm outputs through a strong-inversion NMOS mirror
Xgcopy_1 gd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgcopy_2 gd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgcopy_3 gd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgd_1 gd gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgd_2 gd gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofe_1 ib_fe gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units, 1.9 uA
Xofe_2 ib_fe gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofe_3 ib_fe gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofe_4 ib_fe gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofe_5 ib_fe gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xocp_1 ib_cp gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xocp_2 ib_cp gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xocp_3 ib_cp gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xocp_4 ib_cp gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xocp_5 ib_cp gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Vgs over resistor reference
Xvn1 vy vx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so vx stays low enough for 1.62 V at 0 C
Xrv vx vss vss sky130_fd_pr__res_high_po w=0.35 l=560 $ about 520 kohm, 1.2 uA
Xvn2 vz vy vx vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvp1 vz vz vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for headroom, |Vtp| is near 1 V at ss cold
Xvp2 vy vz vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xvcomp vy vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole on the gain node, the loop rings without it at 1.98 V

* reference start-up
Xvsu1 vsm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvsu2 vsu vss vsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvsense vsu vx vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ must beat the pull-up at vx near Vtn
Xvkick vz vsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a strong kick starves Xvn2 and latches

* ring tail mix, PTAT plus CTAT summed in one diode
Xmixp mix pg vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=10 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ PTAT part
Xmixz mix vz vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ CTAT part, ratio set on the ring's drift
Xmixd mix mix vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmixn tp mix vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring tails, the ILRO's and the VCO's from identical units so that their ratio holds under mismatch
Xtd_1 tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 20 in strong inversion for the ratio, longer stacks settle too slowly at start-up
Xtd_2 tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtd_3 tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtilro_1 ib_ilro tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtilro_2 ib_ilro tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtilro_3 ib_ilro tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtvco_1 ib_vco tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtvco_2 ib_vco tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtvco_3 ib_vco tp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO control replica for vref
Xrf vref tp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=10 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ current set for 35 MHz at vref
Xrfn vref vref vrs vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of the VCO's 6/1 control device
Xrfr vrs vss vss sky130_fd_pr__res_high_po w=0.35 l=120 $ four times the VCO's source resistor
.ends fielo_bias
