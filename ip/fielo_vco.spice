* fielo_vco: placeholder until the first cut lands
.subckt fielo_vco vdd vss vctrl t0 t1 t2 t3 ib out
Rstub vdd vss 1e9
.ends fielo_vco
