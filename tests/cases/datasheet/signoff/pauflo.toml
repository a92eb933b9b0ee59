include = "signoff/pauflo.limits.toml"

[[bench]]
name = "fullscale"
deck = "benches/fullscale.sp"
post = "python3 -m benches.fullscale"

[[bench]]
name = "backoff"
command = "python3 -m benches.backoff"

[[bench]]
name = "band"
deck = "benches/band.sp"
post = "python3 -m benches.band"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m benches.function"

[[bench]]
name = "stress"
deck = "benches/stress.sp"
post = "python3 -m benches.stress"

[[bench]]
name = "segment"
deck = "benches/segment.sp"
post = "python3 -m benches.segment"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "model"
command = "python3 -m benches.model"

[[bench]]
name = "agreement"
command = "python3 -m benches.agreement"

# Project rows

[[spec]]
name = "idle_vpb_off"
figure = "idle.vpb_off_ua"
max = 1
unit = "uA"
about = "Current that an OFF cell draws from the vpb tap"

[[bench]]
name = "cellchar"
deck = "benches/cellchar.sp"

[[spec]]
name = "weight_b0"
figure = "cellchar.b0_lsb"
min = 0.5
max = 1.5
unit = "LSB"
about = "Weight of the 1-LSB binary cell"
