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
* the squelch on inj and the front end's reference, off the front end's own supply
Xsq vdd 0 inj ib_fe carrier fielo_sq

.control
op
let idd_ua = -i(vfe)*1e6
set idd = $&idd_ua

* head sources: |vds| above |vdsat|, the worse of the two stages
let head1 = abs(@m.xfe.xmh1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmh1.msky130_fd_pr__pfet_01v8[vdsat])
let head2 = abs(@m.xfe.xmh2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfe.xmh2.msky130_fd_pr__pfet_01v8[vdsat])
let head_mv = 1e3*((head1 + head2)/2 - abs(head1 - head2)/2)
set head = $&head_mv

ac dec 40 100k 1g
let gain = vdb(inj)
set wr_singlescale
set wr_vecnames
wrdata fe_ac.txt gain
let zin = mag(v(rf_in)/i(vrf))/1e3
meas ac gain_30_db find gain at=30e6
meas ac gain_40_db find gain at=40e6
meas ac gain_35_db find gain at=35e6
meas ac zin_40_kohm find zin at=40e6
set gain_30 = $&gain_30_db
set gain_40 = $&gain_40_db
set gain_35 = $&gain_35_db
set zin_40 = $&zin_40_kohm

* supply rejection: both supplies move, the source is quiet
alter vrf acmag = 0
alter vdd acmag = 1
alter vfe acmag = 1
ac lin 1 35meg 35meg
let psr_35_db = $gain_35 - vdb(inj)
echo "gain_30_db = $gain_30"
echo "gain_40_db = $gain_40"
echo "zin_40_kohm = $zin_40"
echo "idd_ua = $idd"
echo "head_margin_mv = $head"
echo "psr_35_db = $&psr_35_db"
.endc
.end
