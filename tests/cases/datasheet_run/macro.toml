include = "macro.limits.toml"

[[bench]]
name = "cycle"
deck = "cycle.sp"

[[bench]]
name = "energy"
deck = "energy.sp"

[[bench]]
name = "detect"
deck = "detect.sp"

[[bench]]
name = "sa_loop"
deck = "sa_loop.sp"
