* Whole receiver with its bench sources and wake logic; the deck adds Vphase
.option num_threads=1
* ngspice's own sparse solver with bypass (a device keeps its last evaluation while its terminal
* voltages stay within tolerance) ran the whole receiver faster than KLU, with the same decisions
* (see the design notes)
.option bypass=1
.include ip/rx.spice

* trim code, held after the search
.param trim0=0 trim1=0 trim2=0 trim3=0
.param arf=3.56m

* supply
Vdd vdd 0 {vdd}

* 50 ohm source, FSK from 10 us, 2 us a bit. arf is the open-circuit peak at -45 dBm, and
* a run can set another level of available power with --define LEVEL_DBM=N
.param level_dbm=@LEVEL_DBM=-45@
Vamp amp 0 PWL(0 0 9.95u 0 10u 1)
Brf src 0 V = {arf * pow(10, (level_dbm + 45) / 20)} * v(amp) * sin(v(phase))
Rsource src rf_in 50

* trim pins and test mode
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* slicer clock, rising 1 us into each bit, through 1 kohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 1u 1n 1n 0.999u 2u)
Rclk clk_src clk_s 1k

Xrx vdd 0 rf_in t0 t1 t2 t3 test_en clk_s settle data ilro_cnt hold carrier fielo_rx

* a reset in the control section drops a save command, so the list stays here
.save v(xrx.ilro_out) v(xrx.vctrl) v(xrx.vavg) v(xrx.vref) v(clk_s) v(data) v(settle) v(hold) v(carrier) v(wake) i(vdd)
* each block's devices on vdd, for its share of the current
@SUPPLY_SAVE@

* wake logic in d_cosim, its setting pins tied by the bench driver
Vrst rst_src 0 PWL(0 0 50n 0 51n {vdd})
abridge_in [rst_src clk_s data carrier] [rst_d clk_d data_d carrier_d] to_logic
ahigh code_one logic_one
alow code_zero logic_zero
awake [rst_d clk_d data_d carrier_d code_zero @WAKE_PINS@] [settle_d hold_d wake_d] wake_logic
abridge_out [settle_d hold_d wake_d] [settle hold wake] to_analog
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_one d_pullup
.model logic_zero d_pulldown
.model wake_logic d_cosim simulation="@ROOT@/build/cosim/wake_cosim.so"
