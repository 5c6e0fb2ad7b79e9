# crossings test configuration: rows of several kinds
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "band_temperature_drift"
figure = "osc.drift_pct"
max = 4.5
unit = "%"
at = {temp = [-40, 27, 125]}
about = "drift"

[[spec]]
name = "pfd_overlap_slow"
figure = "blocks.pfd_overlap_ps"
max = 50
unit = "ps"
corners = ["ss"]
about = "a block figure bounded at ss alone"

[[spec]]
name = "typical_only"
figure = "osc.power_mw"
max = 1
unit = "mW"
corners = ["tt"]
about = "a typical-corner row, never judged at a crossing"

[[spec]]
name = "room_only"
figure = "osc.vi_bandwidth_mhz"
min = 100
unit = "MHz"
at = {temp = [27]}
about = "a room-temperature row, never judged at a crossing"
