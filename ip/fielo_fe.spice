* fielo_fe: placeholder until the first cut lands
.subckt fielo_fe vdd vss in out ib
Rstub vdd vss 1e9
.ends fielo_fe
