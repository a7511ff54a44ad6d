* model_ilro: ILRO with the held code, free-running and under a chirped tone
.option num_threads=1
.param trim0=0 trim1=0 trim2=0 trim3=0 amp=0
.param fstart=0 rate=0 tchirp=0.3u

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* tone held at fstart, then swept up at a steady rate, through about the FE's output impedance
.func sweep(t) { fstart*t + 0.5*rate*max(t - tchirp, 0)*max(t - tchirp, 0) }
Btone tone_b 0 V = {amp}*sin(2*pi*sweep(time))
Vac tone tone_b dc 0 ac 1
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
.save v(out) v(inj) v(tone)

.control
set trim_node = "out"
set wr_singlescale
set wr_vecnames
*@include benches/include/trim_search.ctl

* share of the source's tone that reaches inj, against the ring's input network
alterparam amp=0
reset
ac lin 3 30meg 40meg
let inj_ratio = mag(v(inj)/v(tone))
let inj_ratio_35 = inj_ratio[1]
echo "ilro_inj_ratio = $&inj_ratio_35"

* free-running at the corner
tran 0.2n 1u
let mid = @VDD@/2
meas tran free_t1 when v(out)=$&mid td=0.3u rise=1
meas tran free_t2 when v(out)=$&mid td=0.3u rise=21
let free_f = 20/(free_t2 - free_t1)/1e6
echo "ilro_free_mhz = $&free_f"

* one sweep for each amplitude, each with its own start and rate
@CHIRPS@
.endc
.end
