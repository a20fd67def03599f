honpixelreceiver TIA loop: phase margin between vout and vrf by Tian's double injection
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd vout vrf servo servo vfb vfb vdc vdc vtia3 pixel_open
crxd rxd 0 5f

* probe: stage 3 drives vout, vrf is the feedback device's output-side end
vprobe vout vrf dc 0 ac 1
iprobe 0 vrf dc 0 ac 0

* vrf is a channel end, not a gate, so neither injection alone gives the loop gain.
* Model the node as a driver that delivers -k*v(vrf) - ya*v(vout) and a load yb; the
* return ratio with both sides loading the node is then t = k/(ya + yb).
*   run 1, series source alone:  tv = -v(vout)/v(vrf)                = (yb + k)/ya
*   run 2, shunt source alone:   ti = -i(vprobe)/(i(vprobe) + 1)     = (ya + k)/yb
*   (tv*ti - 1)/(tv + ti + 2) = k*(ya + yb + k)/((ya + yb)*(ya + yb + k)) = t
* The RC-gm case among the test cases checks this against a known t to 1e-9.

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
save vout vrf vprobe#branch xdut.vstar xdut.xpost.trim xdut.post_tail_gate

* operating point: the canceller holds vout near vstar
op
let trim_held = v(xdut.xpost.trim) - v(xdut.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(vout) - v(xdut.vstar))
set opplot = $curplot

* run 1: voltage injection
ac dec 50 10 1g
let va = v(vout)
let vb = v(vrf)
set vplot = $curplot

* run 2: current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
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
