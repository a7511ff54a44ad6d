Fielo ILRO in test mode, two trim codes counted over 20 us each by fielo_count in d_cosim
.option num_threads=1

.param trim0=0 trim1=0 trim2=0 trim3=0 next0=0 next1=0 next2=0 next3=0

* trim pins: the searched code for the first gate, its neighbour for the second
Vdd vdd 0 {vdd}
Vt0 t0 0 PWL(0 {vdd*trim0} 22u {vdd*trim0} 22.01u {vdd*next0})
Vt1 t1 0 PWL(0 {vdd*trim1} 22u {vdd*trim1} 22.01u {vdd*next1})
Vt2 t2 0 PWL(0 {vdd*trim2} 22u {vdd*trim2} 22.01u {vdd*next2})
Vt3 t3 0 PWL(0 {vdd*trim3} 22u {vdd*trim3} 22.01u {vdd*next3})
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

* counter: one reset, 20 us gates from 2 us and 23 us, 5 MHz readout clock
Vrst rst_src 0 PWL(0 0 50n 0 51n {vdd})
Vgate gate_src 0 PWL(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0 23u 0 23.001u {vdd} 43u {vdd} 43.001u 0)
Vsclk sclk 0 PULSE(0 {vdd} 0.1u 1n 1n 99n 200n)
abridge_in [rst_src test_en gate_src sclk cnt] [rst_d test_d gate_d sclk_d cnt_d] to_logic
acount [rst_d test_d gate_d sclk_d cnt_d] [sdo_d] counter
abridge_out [sdo_d] [sdo] to_analog
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model counter d_cosim simulation="@ROOT@/build/cosim/count_cosim.so"

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xilro.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(out) v(gate_src) v(sclk) v(sdo)

.control
* the XSPICE bridges would drop trtol to 1 for the whole circuit, which doubles the run
set xtrtol=7
set wr_singlescale
set wr_vecnames

set trim_node = "out"
*@include benches/include/trim_search.ctl

* neighbouring code, one up, or one down from the top code
let count_next = $trim_best + 1
if count_next > 15
  let count_next = $trim_best - 1
end
let count_bit = floor(count_next/8)
set count_n3 = "$&count_bit"
let count_bit = floor((count_next - 8*$count_n3)/4)
set count_n2 = "$&count_bit"
let count_bit = floor((count_next - 8*$count_n3 - 4*$count_n2)/2)
set count_n1 = "$&count_bit"
let count_bit = count_next - 8*$count_n3 - 4*$count_n2 - 2*$count_n1
set count_n0 = "$&count_bit"
echo "count_code_1 = $trim_best"
echo "count_code_2 = $&count_next"
alterparam next3=$count_n3
alterparam next2=$count_n2
alterparam next1=$count_n1
alterparam next0=$count_n0
reset
option temp=@TEMP@

tran 0.1n 46.2u 0 0.25n
wrdata ilro_count.txt v(out) v(gate_src) v(sclk) v(sdo)
.endc
.end
