Fielo ILRO in test mode, counted over 20 us by fielo_count in d_cosim
.option num_threads=1

.param trim0=0 trim1=0 trim2=0 trim3=0

Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 {vdd}

* quiet front end: its output level through its output impedance
Vquiet quiet 0 {vdd/2}
Rquiet quiet inj 10k

Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xilro vdd 0 inj t0 t1 t2 t3 test_en ib_ilro out cnt fielo_ilro

* bias loads as in the receiver
Xfe_load ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvco_load ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cref_load vref 0 100f

* counter: 20 us gate from 2 us, 5 MHz readout clock
Vrst rst_src 0 PWL(0 0 50n 0 51n {vdd})
Vgate gate_src 0 PWL(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0)
Vsclk sclk 0 PULSE(0 {vdd} 0.1u 1n 1n 99n 200n)
abridge_in [rst_src test_en gate_src sclk cnt] [rst_d test_d gate_d sclk_d cnt_d] to_logic
acount [rst_d test_d gate_d sclk_d cnt_d] [sdo_d] counter
abridge_out [sdo_d] [sdo] to_analog
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model counter d_cosim simulation="@ROOT@/build/cosim/count_cosim.so"

* a reset in the control section drops a save command, so the list stays here
.save v(out) v(gate_src) v(sclk) v(sdo)

.control
set wr_singlescale
set wr_vecnames

set trim_node = "out"
*@include benches/include/trim_search.ctl

tran 0.1n 26u 0 0.25n
wrdata ilro_count.txt v(out) v(gate_src) v(sclk) v(sdo)
.endc
.end
