include = "signoff/pa_array.limits.toml"

[[bench]]
name = "stress"
deck = "benches/stress.sp"
post = "python3 -m benches.stress"
