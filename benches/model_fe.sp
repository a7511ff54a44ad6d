* model_fe: front end gain and input-referred noise, loaded by the ILRO
.option num_threads=1
* KLU gives wrong .noise results, so this deck runs on the sparse solver
.option sparse

Vdd vdd 0 {vdd}
Vfe vdd_fe 0 {vdd}

* 50 ohm source, AC 1 is its open-circuit voltage
Vrf src 0 dc 0 ac 1
Rs src rf_in 50

Xfe vdd_fe 0 rf_in inj ib_fe fielo_fe
Xilro vdd 0 inj 0 0 0 0 0 ib_ilro ilro_out ilro_cnt fielo_ilro
* ib_cp and ib_vco parked on the rails
Xbias vdd 0 ib_fe vdd ib_ilro 0 vref fielo_bias
* the squelch on inj and the front end's reference, off the front end's own supply
Xsq vdd 0 inj ib_fe carrier fielo_sq

.control
ac lin 3 30meg 40meg
let gain = mag(v(inj))
let gain_30 = gain[0]
let gain_35 = gain[1]
let gain_40 = gain[2]
echo "fe_gain_30 = $&gain_30"
echo "fe_gain_35 = $&gain_35"
echo "fe_gain_40 = $&gain_40"

noise v(inj) vrf lin 3 30meg 40meg
setplot noise1
let input_nv = inoise_spectrum*1e9
let output_nv = onoise_spectrum*1e9
let noise_30 = input_nv[0]
let noise_35 = input_nv[1]
let noise_40 = input_nv[2]
let noise_out = output_nv[1]
echo "fe_noise_in_30_nv = $&noise_30"
echo "fe_noise_in_35_nv = $&noise_35"
echo "fe_noise_in_40_nv = $&noise_40"
echo "fe_noise_out_35_nv = $&noise_out"
.endc
.end
