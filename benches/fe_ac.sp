Fielo front end: gain and input impedance, loaded by the ILRO
.option num_threads=1

* supplies, the front end on its own source
Vdd vdd 0 {vdd}
Vfe vdd_fe 0 {vdd}

* 50 ohm source, AC 1 is its open-circuit voltage
Vrf src 0 dc 0 ac 1
Rs src rf_in 50

Xfe vdd_fe 0 rf_in inj ib_fe fielo_fe
Xilro vdd 0 inj 0 0 0 0 0 ib_ilro ilro_out ilro_cnt fielo_ilro
* ib_cp and ib_vco parked on the rails
Xbias vdd 0 ib_fe vdd ib_ilro 0 vref fielo_bias

.control
op
let idd_ua = -i(vfe)*1e6
set idd = $&idd_ua

ac dec 40 100k 1g
let gain = vdb(inj)
let zin = mag(v(rf_in)/i(vrf))/1e3
meas ac gain_30_db find gain at=30e6
meas ac gain_40_db find gain at=40e6
meas ac zin_40_kohm find zin at=40e6

echo "gain_30_db = $&gain_30_db"
echo "gain_40_db = $&gain_40_db"
echo "zin_40_kohm = $&zin_40_kohm"
echo "idd_ua = $idd"
.endc
.end
