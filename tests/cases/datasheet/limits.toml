kind = "models"

[[spec]]
name = "band_low_end"
figure = "osc.band_low_end_mhz"
max = 800
unit = "MHz"
about = "Lowest frequency of the lowest band (transistors)"

[[spec]]
name = "spacing_trimmed"
figure = "spacing.trimmed_error_deg"
max = 2
unit = "deg"
about = "Spacing after trim (transistors)"

[[spec]]
name = "phase_margin"
figure = "blocks.phase_margin_model_deg"
min = 55
unit = "deg"
about = "Loop phase margin (model, measured block parameters)"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "Violations after detailed routing"

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_model_ps"
max = 10
unit = "ps"
stretch = true
about = "Jitter, stretch (model estimate)"
