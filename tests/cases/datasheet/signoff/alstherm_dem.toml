# Datasheet test case: the front end's configuration
include = "signoff/alstherm_dem.limits.toml"

[[bench]]
name = "error"
deck = "benches/error.sp"

[[bench]]
name = "ratio"
deck = "benches/ratio.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "conversion"
deck = "benches/conversion.sp"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"

[[spec]]
name = "supply_current_corners"
figure = "conversion.idd_ua"
max = 8.0
unit = "uA"
about = "Supply current at the fast corner"
corners = ["fast_hot"]
reason = "the locked row holds typical"
