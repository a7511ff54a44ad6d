kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "decode"
figure = "rx_frame.bits_correct"
min = 16
unit = "bits"
corners = ["tt"]
about = "Bits decided right"

[[spec]]
name = "gain"
figure = "fe_ac.gain_db"
min = 34
unit = "dB"
about = "Front-end gain"

[[spec]]
name = "trim_seeds"
figure = "ilro_trim.trim_err_mhz"
min = 0
max = 1.5
unit = "MHz"
samples = 3
about = "Trim error on seeds"

[[spec]]
name = "model_agreement"
figure = "model.tone_sep_err_pct"
max = 10
unit = "%"
about = "Model against transistors"

[[spec]]
name = "model_stretch"
figure = "model.errors"
max = 0
unit = "errors"
stretch = true
about = "Stretch: errors in 1000 bits"

[[spec]]
name = "logic_failures"
figure = "logic_tb.failures"
max = 0
unit = "checks failed"
corners = ["tt"]
about = "Logic bench failures"
