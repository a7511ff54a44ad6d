* fielo_ilro: placeholder until the first cut lands
.subckt fielo_ilro vdd vss inj t0 t1 t2 t3 test_en ib out cnt
Rstub vdd vss 1e9
.ends fielo_ilro
