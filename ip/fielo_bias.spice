* fielo_bias: placeholder until the first cut lands
.subckt fielo_bias vdd vss ib_fe ib_cp ib_ilro ib_vco vref
Rstub vdd vss 1e9
.ends fielo_bias
