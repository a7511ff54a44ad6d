Fielo PLL race check: one 30 to 40 MHz step at a 0.05 ns maximum time step
.option num_threads=1

.param trim0=0 trim1=0 trim2=0 trim3=0
.param f30=30meg f40=40meg tstep1=2u tstep2=1

Vdd vdd 0 {vdd}

* trim pins, test mode off
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* ILRO for the trim search only, injection silent
Xilro vdd 0 0 t0 t1 t2 t3 test_en ib_ilro ilro_out ilro_cnt fielo_ilro

* bias, with a PMOS diode in place of the FE's mirror on ib_fe
Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xfeload ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference: continuous-phase tone at 30 then 40 MHz, about 0.5 ns edges, 1 kohm source
.func phase(t) { t < tstep1 ? f30*t : ( t < tstep2 ? f30*tstep1 + f40*(t-tstep1) : f30*tstep1 + f40*(tstep2-tstep1) + f30*(t-tstep2) ) }
Bref ref_src 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*phase(time))))
Rref ref_src ref 1k

* loop
Xpfd vdd 0 ref fb up dn fielo_pfd
Xcp vdd 0 up dn 0 ib_cp vctrl fielo_cp
Xlf vctrl 0 fielo_lf
Xvco vdd 0 vctrl t0 t1 t2 t3 ib_vco fb fielo_vco

* start vctrl near its 30 MHz level at ff_cold, so the loop is settled before the step
.ic v(vctrl)=0.65 v(xilro.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(vctrl) v(ref) v(fb) v(ilro_out) i(vdd)

.control
set wr_singlescale
set wr_vecnames

set trim_node = "ilro_out"
*@include benches/include/trim_search.ctl

tran 0.05n 3.5u 0 0.05n

meas tran vctrl_30_v avg v(vctrl) from=1.75u to=2u
meas tran vctrl_40_v avg v(vctrl) from=3.25u to=3.5u
echo "vctrl_30_v = $&vctrl_30_v"
echo "vctrl_40_v = $&vctrl_40_v"
wrdata pll_race.txt v(vctrl) v(ref) v(fb)
.endc
.end
