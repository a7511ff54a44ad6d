Fielo settle phase: vctrl held at vref with the pump off, vavg preset by the follower
.option num_threads=1

Vdd vdd 0 {vdd}

* settle for 8 us from the start, as the wake logic gives it, 1 kohm and 1 ns edges
Vsettle settle_src 0 PWL(0 {vdd} 8u {vdd} 8.001u 0)
Rsettle settle_src settle 1k

* The detector asks for up the whole time, the worst case for the hold.
Vup up_src 0 {vdd}
Rup up_src up 1k
Vdn dn_src 0 0
Rdn dn_src dn 1k

* bias, with diodes in place of the blocks it feeds
Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xfe_diode ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilro_diode ib_ilro ib_ilro 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvco_diode ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xvco_gate vdd vctrl csrc 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Rvco_source csrc 0 29k

* pump, loop filter and average
Xcp vdd 0 up dn settle ib_cp vctrl fielo_cp
Xlf vctrl 0 fielo_lf
Xavg vdd 0 vctrl vavg settle vref 0 fielo_avg

* second average on its own input for the follower's loop gain in settle mode
Vac acin vref dc 0 ac 1
Rac acin acvctrl 1k
Xavg_ac vdd 0 acvctrl acvavg settle vref 0 fielo_avg

* Third average for the hold: it tracks an input at vref, is held from 20 us for 128 us (a
* doubled 32-bit word), and its input steps 150 mV away 1 us into the hold, so the switch
* leaks with the largest voltage a word puts across it.
Ehin hin_mid 0 vref 0 1
Vhstep hin_src hin_mid PWL(0 0 21u 0 21.1u 0.15)
Rhin hin_src hin 100k
Xlf_hold hin 0 fielo_lf
Vhold hold_src 0 PWL(0 0 20u 0 20.001u {vdd} 148u {vdd} 148.001u 0)
Rhold hold_src hold 1k
Xavg_hold vdd 0 hin hout settle vref hold fielo_avg

.save v(vctrl) v(vavg) v(vref) v(settle) v(acvctrl) v(acvavg) v(hin) v(hout) v(hold) i(vdd)

.control
set wr_singlescale
set wr_vecnames

ac dec 40 1k 1g
let h = v(acvavg)/v(acvctrl)
let gain = h/(1 - h)
let gain_mag = mag(gain)
let gain_phase = 180/pi*cph(gain)
meas ac unity_hz when gain_mag=1 fall=1
meas ac phase_u find gain_phase at=unity_hz
let pm = 180 + phase_u
let unity_mhz = unity_hz/1e6
echo "follower_unity_mhz = $&unity_mhz"
echo "follower_pm_deg = $&pm"

tran 2n 149u 0 10n
meas tran vctrl_end find v(vctrl) at=7.99u
meas tran vref_end find v(vref) at=7.99u
meas tran vavg_end find v(vavg) at=7.99u
meas tran vctrl_late find v(vctrl) at=8.5u
meas tran idd_settle avg i(vdd) from=7u to=7.99u
let hold = 1000*(vctrl_end - vref_end)
let preset = 1000*(vavg_end - vctrl_end)
let released = 1000*(vctrl_late - vctrl_end)
let idd_ua = -idd_settle*1e6
echo "vref_v = $&vref_end"
echo "hold_signed_mv = $&hold"
echo "preset_signed_mv = $&preset"
let hold = abs(hold)
let preset = abs(preset)
echo "hold_err_mv = $&hold"
echo "preset_err_mv = $&preset"
echo "release_rise_mv = $&released"
echo "idd_settle_ua = $&idd_ua"

* hold: the step as the switch opens, and the drift over the 128 us that follow
meas tran hout_track find v(hout) at=19.99u
meas tran hout_held find v(hout) at=20.1u
meas tran hout_end find v(hout) at=147.9u
meas tran hin_end find v(hin) at=147.9u
let hold_step = 1000*(hout_held - hout_track)
let hold_drift = 1000*(hout_end - hout_held)
let hold_across = 1000*(hin_end - hout_end)
echo "hold_step_signed_mv = $&hold_step"
echo "hold_drift_signed_mv = $&hold_drift"
echo "hold_across_mv = $&hold_across"
let hold_step = abs(hold_step)
let hold_drift = abs(hold_drift)
echo "hold_step_mv = $&hold_step"
echo "hold_drift_mv = $&hold_drift"
wrdata settle.txt v(vctrl) v(vavg) v(vref)
.endc
.end
