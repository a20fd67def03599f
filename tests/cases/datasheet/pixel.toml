include = "tests/cases/datasheet/pixel.limits.toml"
name = "pixel"

[[bench]]
name = "rx"
deck = "benches/rx.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "loop_tia"
deck = "benches/loop_tia.sp"

[[bench]]
name = "trip"
deck = "benches/trip.sp"

[[bench]]
name = "model"
command = "python3 -m honpixelreceiver.model"

[[bench]]
name = "logic"
command = "tb/logic.sh"
no_corners = "RTL only"

[[bench]]
name = "flow"
command = "python3 flow/run.py"
no_corners = "own Liberty corners"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 -m honpixelreceiver.startup"
