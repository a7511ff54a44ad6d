* Fielo receiver top: instances and estimated wire loads

.subckt fielo_rx vdd vss rf_in t0 t1 t2 t3 test_en clk_s settle data ilro_cnt hold carrier

* signal path
Xfe     vdd vss rf_in inj ib_fe fielo_fe
Xilro   vdd vss inj t0 t1 t2 t3 test_en ib_ilro ilro_out ilro_cnt fielo_ilro
Xpfd    vdd vss ilro_out vco_out up dn fielo_pfd
Xcp     vdd vss up dn settle ib_cp vctrl fielo_cp
Xlf     vctrl vss fielo_lf
Xvco    vdd vss vctrl t0 t1 t2 t3 ib_vco vco_out fielo_vco
Xavg    vdd vss vctrl vavg settle vref hold fielo_avg
Xslicer vdd vss vctrl vavg clk_s data fielo_slicer
Xsq     vdd vss inj ib_fe carrier fielo_sq

* bias
Xbias   vdd vss ib_fe ib_cp ib_ilro ib_vco vref fielo_bias

* wire loads, 0.1 fF/um on the expected route lengths
Cw_inj      inj vss 10f
Cw_ilro_out ilro_out vss 15f
Cw_vco_out  vco_out vss 10f
Cw_up       up vss 5f
Cw_dn       dn vss 5f
Cw_vctrl    vctrl vss 20f
Cw_vavg     vavg vss 15f
Cw_vref     vref vss 20f
Cw_ib_fe    ib_fe vss 20f
Cw_ib_cp    ib_cp vss 20f
Cw_ib_ilro  ib_ilro vss 20f
Cw_ib_vco   ib_vco vss 20f
Cw_clk_s    clk_s vss 20f
Cw_settle   settle vss 20f
Cw_hold     hold vss 20f
Cw_data     data vss 10f
Cw_cnt      ilro_cnt vss 10f
Cw_carrier  carrier vss 10f

.ends fielo_rx
