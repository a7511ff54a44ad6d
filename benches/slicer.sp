* slicer: input-referred offset from a slow differential ramp, with the receiver's source impedances
.option num_threads=1
.param cm=0.75 span=16m ramp=64u

Vdd vdd 0 {vdd}

* vctrl side: the loop filter, held by a slow source in place of the pump.
* The ramp rises 1 mV a decision over the row's +/-15 mV, so an offset beyond it fails the run.
Vctrl ctrl_src 0 PWL(0 {cm-span} 4u {cm-span} {4u+ramp} {cm+span})
Rctrl ctrl_src vctrl 100k
Xlf vctrl 0 fielo_lf

* vavg side: the average's resistor and capacitor from a quiet source, settle low
Vavg avg_src 0 {cm}
Vsettle settle 0 0
Xavg vdd 0 avg_src vavg settle avg_src 0 fielo_avg

* clock at the bit rate, rising 1 us into each 2 us bit, through 1 kohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 1u 1n 1n 0.999u 2u)
Rclk clk_src clk 1k

Xdut vdd 0 vctrl vavg clk q fielo_slicer

.save v(vctrl) v(vavg) v(clk) v(q)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 70u 0 1n
wrdata slicer.txt v(vctrl) v(vavg) v(clk) v(q)
.endc
.end
