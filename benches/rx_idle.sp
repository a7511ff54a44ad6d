Fielo receiver in idle with the front end's noise estimate, then a -51 dBm tone that ramps away for the squelch's release
*@include benches/include/rx_chain.inc
* the chain's own tone stays silent: its phase never moves
Vphase phase 0 0

* The tone and the noise enter as currents into rf_in, which the 50 ohm source turns into the
* same voltages in series with it (the front end's input is near 37 kohm at 40 MHz). The noise
* is the front end's input-referred density at 35 MHz from model_fe, held for each NOISE_STEP
* with the model's sizing, sigma = density / sqrt(step); it is off during the trim search.
.param noise_on=0 a51=1.784m
Vlevel level 0 PWL(@LEVEL@)
Btone 0 rf_in I = a51/50 * v(level) * sin(2*pi*40e6*time)
Inoise 0 rf_in dc 0 trrandom(2 @NOISE_STEP@ 0 {noise_on*@NOISE@/50} 0)
.save v(level) v(xrx.xsq.env) v(xrx.xsq.thr) v(carrier)

.control
*@include benches/include/rx_trim.ctl
alterparam arf=0

alterparam noise_on=1
reset
option temp=@TEMP@
* The header seeds the run's mismatch, and the noise takes its own seed here
setseed @SEED@

tran 0.1n @STOP@ 0 0.25n
meas tran idd_avg avg i(vdd) from=@IDLE_START@ to=@IDLE_STOP@
@SUPPLY from=@IDLE_START@ to=@IDLE_STOP@@
let idd_analog_ua = -idd_avg * 1e6
echo "idd_analog_ua = $&idd_analog_ua"
wrdata rx_idle.txt v(level) v(xrx.xsq.env) v(xrx.xsq.thr) v(carrier) v(settle) v(wake)
.endc
.end
