Fielo bias: output currents into the blocks' own mirrors, and the currents they set
.option num_threads=1

Vdd vdd 0 {vdd}
Vfe_supply vdd_fe 0 {vdd}
Vcp_supply vdd_cp 0 {vdd}

* bias, each output through a meter into its block
Xbias vdd 0 fe_meter cp_meter ilro_meter vco_meter vref fielo_bias
Vfe ib_fe fe_meter 0
Vcp ib_cp cp_meter 0
Vilro ilro_meter ib_ilro 0
Vvco vco_meter ib_vco 0

* receiving blocks at rest
Rsource rf_in 0 50
Xfe vdd_fe 0 rf_in inj ib_fe fielo_fe
Xilro vdd 0 inj 0 0 0 vdd 0 ib_ilro out cnt fielo_ilro
Xcp vdd_cp 0 0 0 0 ib_cp vctrl fielo_cp
Vctrl vctrl 0 0.8
Xvco vdd 0 vctrl 0 0 0 vdd ib_vco vco_out fielo_vco
Cref vref 0 20f

.control
op
let ib_fe_ua = i(vfe)*1e6
let ib_cp_ua = i(vcp)*1e6
let ib_ilro_ua = i(vilro)*1e6
let ib_vco_ua = i(vvco)*1e6
let vco_ilro_ratio = ib_vco_ua/ib_ilro_ua
echo "ib_fe_ua = $&ib_fe_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_ilro_ua = $&ib_ilro_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "vco_ilro_ratio = $&vco_ilro_ratio"
echo "vref_v = $&v(vref)"
let fe_idd_ua = -i(vfe_supply)*1e6
let cp_idd_ua = -i(vcp_supply)*1e6
echo "fe_idd_ua = $&fe_idd_ua"
echo "cp_idd_ua = $&cp_idd_ua"
.endc
.end
