* model_loop: detector, pump, loop filter and VCO locked to a clean 30 then 40 MHz reference
.option num_threads=1
.param trim0=@TRIM0@ trim1=@TRIM1@ trim2=@TRIM2@ trim3=@TRIM3@
.param f30=30meg f40=40meg tstep=@TSTEP@

Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}

* bias, with diodes in place of the FE and the ILRO
Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xfe_diode ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilro_diode ib_ilro ib_ilro 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference: continuous-phase tone at 30 then 40 MHz, about 0.5 ns edges, 1 kohm source
.func phase(t) { t < tstep ? f30*t : f30*tstep + f40*(t - tstep) }
Bref ref_src 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*phase(time))))
Rref ref_src ref 1k

* loop
Xpfd vdd 0 ref fb up dn fielo_pfd
Xcp vdd 0 up dn 0 ib_cp vctrl fielo_cp
Xlf vctrl 0 fielo_lf
Xvco vdd 0 vctrl t0 t1 t2 t3 ib_vco fb fielo_vco

* start at the VCO's own 30 MHz level, so the first segment is spent settling, not acquiring
.ic v(vctrl)=@VSTART@

.save v(vctrl) v(ref) v(fb)

.control
set wr_singlescale
set wr_vecnames

* a 0.1 ns maximum step resolves the ref and fb edges crossing in lock, as in pll_step
tran 0.05n @STOP@ 0 0.1n
wrdata model_loop.txt v(vctrl) v(ref) v(fb)
.endc
.end
