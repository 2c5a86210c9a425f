# Limits of the datasheet test case, a cut-down front end
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "trimmed_error"
figure = "error.trimmed_error_c"
min = -1.0
max = 1.0
unit = "C"
about = "Error after the 25 C PTAT trim, 0 to 70 C"
corners = ["tt", "fast_hot"]
samples = 2

[[spec]]
name = "trimmed_error_stretch"
figure = "error.trimmed_error_c"
min = -0.3
max = 0.3
unit = "C"
about = "Error after the 25 C PTAT trim, stretch goal"
corners = ["tt", "fast_hot"]
samples = 2
stretch = true

[[spec]]
name = "untrimmed_error"
figure = "error.untrimmed_error_c"
unit = "C"
about = "Error before the trim, reported"
corners = ["tt", "fast_hot"]
samples = 2
stretch = true

[[spec]]
name = "dem_ratio"
figure = "ratio.ratio_dem"
min = 4.9975
max = 5.0025
about = "Rotation-averaged ratio at 25 C, mean +/- 3 sigma"
at = {temp = 25}
samples = 3
statistic = "3sigma"

[[spec]]
name = "static_ratio"
figure = "ratio.ratio_static"
about = "Ratio of one fixed phase, reported"
at = {temp = 25}
samples = 3
statistic = "3sigma"
stretch = true

[[spec]]
name = "startup"
figure = "startup.settle_error_pct"
max = 1.0
unit = "%"
about = "Bias current error 500 us after the ramp"
at = {temp = [0, 70], vdd = 1.62}

[[spec]]
name = "bias_loop_pm"
figure = "stability.bias_pm_deg"
min = 60
unit = "deg"
about = "Phase margin of the bias loop"

[[spec]]
name = "supply_current"
figure = "conversion.idd_ua"
max = 8.0
unit = "uA"
about = "Supply current, typical"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "resolution"
figure = "resolution.resolution_c"
max = 0.1
unit = "C"
about = "rms resolution, model"
