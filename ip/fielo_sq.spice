* fielo_sq: squelch, a weak-inversion rectifier on the front end's output against a replica
.subckt fielo_sq vdd vss in ib carrier

* bias
Xpb1 nbias ib pb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the front end's reference diode stacked four high, 0.25 uA
Xpb2 pb1 ib pb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb3 pb2 ib pb3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb4 pb3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, so the sinks hold their ratios

* rectifier and its replica, gates held at vdd
Xcs sense in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, bottom plate on the driven side
Xrs sense vdd vss sky130_fd_pr__res_high_po w=0.35 l=68 $ about 60 kohm, a 10 MHz high-pass that drops the front end's 1 to 5 MHz noise
Xcq quiet vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ the replica's gate sees vdd through the same corner
Xrq quiet vdd vss sky130_fd_pr__res_high_po w=0.35 l=68
Xfs vdd sense env vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, so env rises by Ut ln I0(A/nUt)
Xfq vdd quiet thr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xse env nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsq1 thr nbias sq1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 14 um of channel in series, 4/7 of the current, so thr sits about Ut ln 1.75 above env
Xsq2 sq1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xce env vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, so env settles in about 0.1 us with 8 mV of ripple at 30 MHz
Xct thr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 4/7 of env's, for the same time constant

* preamplifier
Xa1 pre_env env tail_pre vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/2 for matching (0.94 mV sigma), its offset adds to env's directly
Xa2 pre_thr thr tail_pre vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xat1 tail_pre nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units, 0.25 uA a side
Xat2 tail_pre nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xra pre_env vdd vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 0.8 Mohm, a gain of about 5 ahead of the latch's offset
Xrb pre_thr vdd vss sky130_fd_pr__res_high_po w=0.35 l=800

* comparator with hysteresis
Xm1 left pre_thr tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its offset is divided by the preamplifier's gain
Xm2 right pre_env tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units, so the latch settles in tens of ns
Xmt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xla left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, a regular PMOS diode leaves the pair no headroom at ss_cold
Xlb right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxa left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.1 times the diode, for a hysteresis of about +/-1 mV at env
Xxb right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98

* output
Xof fold left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the diodes' size, so fold and decide copy left and right
Xog fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small mirror, it only has to pull decide to a rail
Xoh decide right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoi decide fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip carrier decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, decide sits at a rail except while it switches
Xin carrier decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fielo_sq
