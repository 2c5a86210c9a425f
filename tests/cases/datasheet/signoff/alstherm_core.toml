# Datasheet test case: the drawn core's configuration
include = "signoff/alstherm_core.limits.toml"

[[bench]]
name = "ratio"
deck = "benches/ratio.sp"
