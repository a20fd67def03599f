honpixelreceiver closed-loop TIA response: flatness from pd to vout and the overshoot of a 40 nA step
.param iamb=0 isig=40n

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point, one 400 ns light pulse with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
isig 0 pd dc 0 ac 1 pwl(0 0 10u 0 10.005u {isig} 10.4u {isig} 10.405u 0)

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* offset loop held
* Under the free loop the operating point leaves the comparator balanced, and a small-signal
* analysis through that balance sees gains that no decided comparator has. The trim is
* held 20 mV above the value that it settles to, which decides the comparator, as the trip
* bench does for its gain.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save xdut.vout xdut.xcore.xpost.trim xdut.xcore.post_tail_gate
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op

* flatness: peaking over the in-band value, and the -3 dB frequency
ac dec 40 100k 200meg
let z = mag(v(xdut.vout))
meas ac z_band find z at=300k
meas ac z_peak max z from=300k to=200meg
meas ac f3db when z=0.7071*z_band fall=last
let peaking_db = 20 * log10(z_peak / z_band)
let f3db_mhz = f3db / 1e6
set acplot = $curplot

* step: vout falls under light, so the overshoot is the dip below the settled level
tran 0.5n 10.45u 9.5u 0.5n
meas tran v_dark avg v(xdut.vout) from=9.6u to=10u
meas tran v_light avg v(xdut.vout) from=10.3u to=10.4u
meas tran v_dip min v(xdut.vout) from=10u to=10.4u
let step_mv = 1e3 * (v_dark - v_light)
let overshoot_pct = 100 * (v_light - v_dip) / (v_dark - v_light)

let peaking_db = {$acplot}.peaking_db
let f3db_mhz = {$acplot}.f3db_mhz
print peaking_db f3db_mhz step_mv overshoot_pct
.endc
.end
