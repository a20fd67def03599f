honpixelreceiver Rf replica loop: phase margin between vfb and vfbcopy by Tian's double injection
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd vout vout servo servo vfb vfbcopy vdc vdc vtia3 pixel_open
crxd rxd 0 5f

* probe: the replica OTA drives vfb, vfbcopy is the replica copy's gate
vprobe vfb vfbcopy dc 0 ac 1
iprobe 0 vfbcopy dc 0 ac 0

* The break is at a gate, where voltage injection alone is nearly exact (within about
* 1 degree here). Both runs are kept so that every loop bench uses the same formula:
*   tv = -v(vfb)/v(vfbcopy), ti = -i(vprobe)/(i(vprobe) + 1), t = (tv*ti - 1)/(tv + ti + 2)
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
save vfb vfbcopy vprobe#branch xdut.xbias.ra xdut.xbias.rc xdut.xpost.trim xdut.post_tail_gate

* operating point: the OTA holds the copy's drain on the resistor's
op
let trim_held = v(xdut.xpost.trim) - v(xdut.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.xbias.ra) - v(xdut.xbias.rc))
set opplot = $curplot

* run 1: voltage injection
ac dec 50 1 1g
let va = v(vfb)
let vb = v(vfbcopy)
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
