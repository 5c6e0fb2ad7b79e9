include = "limits.toml"

[[spec]]
name = "band_temperature_drift"
figure = "osc.drift_pct"
max = 4.5
unit = "%"
about = "Drift (transistors)"
