kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "cutoff_error"
figure = "trim.error_pct"
max = 3
unit = "%"
about = "cutoff after trim"

[[spec]]
name = "attenuation"
figure = "ac.attenuation_db"
min = 26
unit = "dB"
about = "attenuation at 150 kHz"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = -1
max = 1
unit = "dB"
about = "DC current gain"

[[spec]]
name = "agreement"
figure = "trim.model_error_pct"
max = 2
unit = "%"
about = "model against transistors"
