* Whole-receiver benches: the trim search, with the RF source silent
set wr_singlescale
set wr_vecnames

alterparam arf=0
set trim_node = "xrx.ilro_out"
*@include benches/include/trim_search.ctl
alterparam arf=3.56m
reset
