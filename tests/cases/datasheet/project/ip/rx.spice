* receiver top
.subckt fielo_rx vdd vss rf_in data spare
.ends fielo_rx
