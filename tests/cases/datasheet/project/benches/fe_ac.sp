* fe_ac: front end loaded by the ILRO
Xfe vdd 0 rf_in inj ib fielo_fe
Xilro vdd 0 inj 0 0 0 0 0 ib out cnt fielo_ilro w=1
.end
