# crossings test limits
kind = "models"
kit = "sky130"

[[spec]]
name = "band_low_end"
figure = "osc.fmin_mhz"
max = 800
unit = "MHz"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "band_high_end"
figure = "osc.fmax_mhz"
min = 1000
unit = "MHz"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "band_overlap"
figure = "osc.overlap_mhz"
min = 20
unit = "MHz"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "supply_sensitivity"
figure = "osc.supply_pct"
max = 0.15
unit = "%"

[[spec]]
name = "vi_bandwidth"
figure = "osc.vi_bandwidth_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_model_ps"
max = 10
stretch = true

[[spec]]
name = "lock_corners"
figure = "loop.lock_error_ps"
max = 50
