include = "signoff/fielo.limits.toml"

[library]
cells = ["fielo_fe", "fielo_ilro", "fielo_slicer"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "fielo_ilro"
layout = "build/layout/fielo_ilro.gds"

[[bench]]
name = "fe_ac"
deck = "benches/fe_ac.sp"

[[bench]]
name = "slicer"
deck = "benches/slicer.sp"

[[bench]]
name = "ilro_trim"
command = "python3 -m fielo.bench ilro_trim"
cell = ["fielo_ilro"]

[[bench]]
name = "rx_frame"
command = "python3 -m fielo.bench rx_frame"
cell = ["fielo_fe", "fielo_ilro", "fielo_slicer"]

[[bench]]
name = "logic_tb"
command = "python3 -m fielo.logic tb"
no_corners = "RTL simulation has no process corner"

[[spec]]
name = "offset"
figure = "slicer.offset_mv"
min = -15
max = 15
unit = "mV"
about = "Slicer offset"

[[spec]]
name = "offset_spread"
figure = "slicer.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 3
statistic = "3sigma"
about = "Slicer offset, mean +/- 3 sigma"
