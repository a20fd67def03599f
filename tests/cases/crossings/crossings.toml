# two crossings for the record's tests
include = "signoff/honpixelreceiver.limits.toml"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
