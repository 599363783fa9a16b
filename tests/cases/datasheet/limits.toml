kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110
params = {res_scale = 1.2, cap_scale = 1.2}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {res_scale = 0.8, cap_scale = 0.8}

[[spec]]
name = "coverage_low"
figure = "vco.fmin_ghz"
max = 3.5
unit = "GHz"
about = "lowest frequency of the lowest band"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
about = "least phase margin, \\|worst\\| of three"

[[spec]]
name = "power"
figure = "loop.supply_mw"
max = 35
unit = "mW"
corners = ["tt"]
reason = "stated at the typical corner"
about = "mean supply power"

[[spec]]
name = "monitor_error"
figure = "monitor.error_deg"
max = 2
unit = "deg"
about = "monitor reading error"
