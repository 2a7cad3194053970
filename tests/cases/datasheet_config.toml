include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "integrator_1"
layout = "build/gds/integrator_1.gds"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = "integrator_1"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet_filter.sp"

[[bench]]
name = "window"
deck = "tests/cases/datasheet_block.sp"

[[spec]]
name = "held"
figure = "trim.held_pct"
max = 8
unit = "%"
at = {temp = [0, 85]}
about = "cutoff with the code held"

[[spec]]
name = "window_error"
figure = "window.error_mv"
max = 3
unit = "mV"
about = "X tracking error"

[[spec]]
name = "shape_spread"
figure = "ac.shape_db"
max = 1
unit = "dB"
samples = 3
about = "shape error in every sample"

[[spec]]
name = "offset"
figure = "ac.offset_ua"
max = 0.3
unit = "uA"
samples = 3
statistic = "sigma"
about = "output offset, sigma"
