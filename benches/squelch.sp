Fielo squelch: idle, -51 dBm at 40 and 30 MHz, slow ramps down and up, with the ILRO free-running at code 1000
.option num_threads=1
* KLU gives wrong .noise results, so this deck runs on the sparse solver, with device bypass as
* in the whole-receiver benches
.option sparse bypass=1

* supplies, the squelch on its own to meter it
Vdd vdd 0 {vdd}
Vsq vdd_sq 0 {vdd}

* 50 ohm source: -51 dBm at 40 MHz and then 30 MHz, phase-continuous, its level a fraction of that
.param a51=1.784m
Vlevel level 0 PWL(@LEVEL@)
Vphase phase 0 PWL(@FSK start=1u bit=1u bits=10000000000 f0=30meg f1=40meg@)
Brf tone 0 V = a51 * v(level) * sin(v(phase))
* Vrf carries the noise analysis' input
Vrf src tone dc 0 ac 1
Rs src rf_in 50

* front end, the ILRO free-running at 1000 as load and source of feedthrough, the squelch
Xfe vdd 0 rf_in inj ib_fe fielo_fe
Xilro vdd 0 inj 0 0 0 vdd 0 ib_ilro ilro_out ilro_cnt fielo_ilro
* ib_cp and ib_vco parked on the rails
Xbias vdd 0 ib_fe vdd ib_ilro 0 vref fielo_bias
Xsq vdd_sq 0 inj ib_fe carrier fielo_sq

* wire loads as in the receiver
Cw_inj inj 0 10f
Cw_ib_fe ib_fe 0 20f
Cw_carrier carrier 0 10f

.control
set wr_singlescale
set wr_vecnames

* gain from inj to the rectifier's gate, and the rectifier's own pole, which sets the band
* over which env averages the noise beside a tone
ac dec 40 100k 300meg
let sense_ratio = mag(v(xsq.sense)/v(inj))
let env_ratio = mag(v(xsq.env)/v(xsq.sense))
let env_half = env_ratio[0]/sqrt(2)
meas ac sense_gain find sense_ratio at=35e6
meas ac sense_30 find sense_ratio at=30e6
meas ac sense_40 find sense_ratio at=40e6
meas ac env_pole when env_ratio=env_half fall=1
let env_pole_mhz = env_pole/1e6
echo "env_pole_mhz = $&env_pole_mhz"
set sense_gain = "$&sense_gain"
set sense_30 = "$&sense_30"
set sense_40 = "$&sense_40"

* Devices are silent in transient, so noise is an estimate from the front end's .noise at the
* rectifier's gate, referred to inj by the gain: its rms over all that the high-pass lets
* through, and its density at each tone
noise v(xsq.sense) vrf lin 2 30meg 40meg
setplot previous
let noise_30_nv = 1e9*onoise_spectrum[0]/$sense_30
let noise_40_nv = 1e9*onoise_spectrum[1]/$sense_40
echo "noise_30_nv = $&noise_30_nv"
echo "noise_40_nv = $&noise_40_nv"
noise v(xsq.sense) vrf dec 40 10k 3g
let noise_rms_mv = 1e3*onoise_total/$sense_gain
echo "noise_rms_mv = $&noise_rms_mv"

* a .save card would also empty the noise analysis, so the list is given here
save v(level) v(inj) v(xsq.env) v(xsq.thr) v(carrier) i(vsq)
tran 0.1n @STOP@ 0 1n
wrdata squelch.txt v(level) v(inj) v(xsq.env) v(xsq.thr) v(carrier) i(vsq)
.endc
.end
