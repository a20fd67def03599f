honpixelreceiver rail servo: phase margin between servo and vpass by Tian's double injection
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd vout vout servo vpass vfb vfb vdc vdc vtia3 pixel_open
crxd rxd 0 5f

* probe: the servo OTA drives servo, vpass holds the pass gates and their 20 x 20 capacitor
vprobe servo vpass dc 0 ac 1
iprobe 0 vpass dc 0 ac 0

* vpass is a gate, but voltage injection alone is wrong here. The OTA output is a high
* impedance and the load side holds the dominant-pole capacitor, so the series source
* drives that capacitor and tv rises as w*C/gout instead of crossing unity. The double
* injection keeps both sides loading the node:
*   tv = -v(servo)/v(vpass), ti = -i(vprobe)/(i(vprobe) + 1), t = (tv*ti - 1)/(tv + ti + 2)
* The derivation is in the TIA loop bench.

* offset loop held
* Under the free loop the operating point leaves the comparator balanced, and a small-signal
* analysis through that balance sees gains that no decided comparator has. The trim is
* held 20 mV above the value that it settles to, which decides the comparator, as the trip
* bench does for its gain.
rhold xdut.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save servo vpass vprobe#branch xdut.vstar xdut.xbias.vref xdut.xpost.trim xdut.post_tail_gate

* operating point: the servo holds the replica stage's vstar on vref
op
let trim_held = v(xdut.xpost.trim) - v(xdut.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.vstar) - v(xdut.xbias.vref))
set opplot = $curplot

* run 1: voltage injection
ac dec 50 1 1g
let va = v(servo)
let vb = v(vpass)
set vplot = $curplot

* run 2: current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1g
let ib = i(vprobe)

let tv = -{$vplot}.va / {$vplot}.vb
let ti = -ib / (ib + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)

* the return ratio and the balance go to the bench's post, which reads the margin
let balance_mv = {$opplot}.balance_mv
let tre = real(tloop)
let tim = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tre tim
echo "balance_mv $&balance_mv" > balance.txt
.endc
.end
