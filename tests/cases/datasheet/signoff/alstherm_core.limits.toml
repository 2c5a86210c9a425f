# Limits of the datasheet test case, the drawn core
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "dem_ratio"
figure = "ratio.ratio_dem"
min = 4.9975
max = 5.0025
about = "Rotation-averaged ratio on the extracted core"
at = {temp = 25}
samples = 3
statistic = "3sigma"
