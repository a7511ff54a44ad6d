Fielo receiver: preamble and frame @FRAME@ at @LEVEL_DBM=-45@ dBm from 50 ohm, from the operating point
*@include benches/include/rx_chain.inc
Vphase phase 0 PWL(@FSK start=10u bit=2u bits=10101010@FRAME@ f0=30meg f1=40meg@)

.control
*@include benches/include/rx_trim.ctl

tran 0.1n @STOP=42.5u@ 0 @STEP=0.25n@
meas tran idd_avg avg i(vdd) from=10u to=42u
@SUPPLY from=10u to=42u@
let idd_analog_ua = -idd_avg * 1e6
echo "idd_analog_ua = $&idd_analog_ua"
wrdata rx_frame.txt v(xrx.vctrl) v(xrx.vavg) v(xrx.vref) v(clk_s) v(data) v(settle) v(hold) v(carrier) v(wake)
.endc
.end
