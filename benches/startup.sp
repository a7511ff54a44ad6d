* startup: bias and ILRO from a supply ramp of @RAMP@, 40 MHz tone from the ramp's end
.option num_threads=1
.param trim0=0 trim1=0 trim2=0 trim3=0 ramp=@RAMP@ amp=0 start=0

* supply ramp and pins
Vdd vdd 0 pwl(0 {start} {ramp} {vdd})
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* tone through about the FE's output impedance
Vtone tone 0 sin(0 {amp} 40e6 {ramp})
Rsource tone inj 5k

* bias, with the reference currents read in the bench's own diodes
Xbias vdd 0 fe_ib cp_ib ilro_ib vco_ib vref fielo_bias
Vfe_meter vdd fe_top 0
Xfe_diode fe_ib fe_ib fe_top vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_diode cp_ib cp_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvco_meter vco_bottom 0 0
Xvco_diode vco_ib vco_ib vco_bottom 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ILRO with the PFD's input load
Xdut vdd 0 inj t0 t1 t2 t3 test_en ilro_ib out cnt fielo_ilro
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xdut.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(out) v(tone) i(vfe_meter) i(vvco_meter)

.control
set trim_node = "out"
set wr_singlescale
set wr_vecnames
* The search must start from a settled bias, so the supply is already up at t = 0.
alterparam start=1.8
*@include benches/include/trim_search.ctl

* ramp with the held code; only the last 2 us of the ramp and 6 us after it are kept
alterparam start=0
alterparam amp=0.15
reset
let stop = @RAMP@ + 6u
let keep = @RAMP@ - 2u
if keep < 0
  let keep = 0
end
tran 0.2n $&stop $&keep
wrdata startup.txt v(out) v(tone) i(vfe_meter) i(vvco_meter)
.endc
.end
