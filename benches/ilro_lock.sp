* ilro_lock: ILRO with the held code, locked to 30 and 40 MHz tones
.option num_threads=1
.param trim0=0 trim1=0 trim2=0 trim3=0 amp=0 ftone=30e6

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* tone through about the FE's output impedance
Vtone tone 0 sin(0 {amp} {ftone})
Rsource tone inj 5k

* bias and the diodes of the blocks it feeds
Xbias vdd 0 fe_ib cp_ib ilro_ib vco_ib vref fielo_bias
Xfe_diode fe_ib fe_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_diode cp_ib cp_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvco_diode vco_ib vco_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ILRO into the PFD's reference input
Xdut vdd 0 inj t0 t1 t2 t3 test_en ilro_ib out cnt fielo_ilro
Xpfd vdd 0 out fb up dn fielo_pfd
Vfb fb 0 0

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xdut.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(out) v(tone)

.control
set trim_node = "out"
set wr_singlescale
set wr_vecnames
*@include benches/include/trim_search.ctl

* 30 MHz
alterparam amp=0.15
alterparam ftone=30e6
reset
tran 0.2n 7u
wrdata lock_30.txt v(out) v(tone)

* 40 MHz
alterparam ftone=40e6
reset
tran 0.2n 6u
wrdata lock_40.txt v(out) v(tone)
.endc
.end
