* Whole-receiver benches: save list and the trim search, with the RF source silent
set wr_singlescale
set wr_vecnames
save v(xrx.ilro_out) v(xrx.vctrl) v(xrx.vavg) v(clk_s) v(data) v(settle) v(wake) i(vdd)

alterparam arf=0
set trim_node = "xrx.ilro_out"
*@include benches/include/trim_search.ctl
alterparam arf=3.56m
reset
