* model_vco: VCO with the held code, vctrl stepped across the tones
.option num_threads=1
.param trim0=@TRIM0@ trim1=@TRIM1@ trim2=@TRIM2@ trim3=@TRIM3@

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}

* vctrl held at each level for @STEP@ through 1 kohm
Vcontrol control_src 0 PWL(@STEPS@)
Rcontrol control_src vctrl 1k

* bias, with diodes in place of the blocks it feeds
Xbias vdd 0 fe_ib cp_ib ilro_ib vco_ib vref fielo_bias
Xfe_diode fe_ib fe_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_diode cp_ib cp_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xilro_diode ilro_ib ilro_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO into the PFD's feedback input, as in the loop
Xvco vdd 0 vctrl t0 t1 t2 t3 vco_ib vco_out fielo_vco
Xpfd vdd 0 0 vco_out up dn fielo_pfd

.save v(vco_out) v(vctrl)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n @STOP@
wrdata model_vco.txt v(vco_out) v(vctrl)
.endc
.end
