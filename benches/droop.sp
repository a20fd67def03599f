honpixelreceiver droop: first dark chip after a 1 uA light run, and the TIA loop at the bias it leaves
.param isig=1u iamb=0

.include circuits/pixel.spice
.include tests/cases/droop_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, signal chips with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
gsig 0 pd chips 0 {isig}

xdut vdd 0 ibias pd 0 0 rxd vout vrf servo servo vfb vfb vdc vdc vtia3 pixel_open
crxd rxd 0 5f

* loop probe, as in the TIA loop bench
vprobe vout vrf dc 0 ac 0
iprobe 0 vrf dc 0 ac 0

* bias holds, open (1e12 ohm) through the transient
* vtia3's hold goes through 1 MH so that it sets the DC bias alone and leaves the rail's own
* impedance in the loop. Grounding vtia3 at AC as well read the quiescent margin 2.4 deg above
* the TIA loop bench (schematic, tt, this deck with isig 0).
vhold3 hold3 0 dc 1.1
rhold3 hold3 hold3l 1e12
lhold3 hold3l vtia3 1e6
vholddc holddc 0 dc 0.5
rholddc holddc vdc 1e12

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
save v(rxd) v(vdd) v(vout) v(vtia3) v(chips) v(vdc) vrf vprobe#branch xdut.vstar xdut.xpost.trim xdut.post_tail_gate

* burst and the first dark chip
tran 1n $&tran_end 0 2n
meas tran hold_vtia3 min v(vtia3) from=$&burst_start to=$&first_dark_end
meas tran hold_vdc find v(vdc) at=$&first_dark
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(rxd) v(vdd) v(vout) v(vtia3) v(chips)

* vtia3 at its lowest and the canceller's gate where the light run left it, in the dark
alter vhold3 dc = $&hold_vtia3
alter rhold3 = 1
alter vholddc dc = $&hold_vdc
alter rholddc = 1
alter gsig gain = 0
alter vprobe acmag = 1

* operating point at the drooped bias
op
let trim_held = v(xdut.xpost.trim) - v(xdut.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(vout) - v(xdut.vstar))
let vtia3_op = v(vtia3)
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

* return ratio by Tian's double injection, as in the TIA loop bench
let tv = -{$vplot}.va / {$vplot}.vb
let ti = -ib / (ib + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)

let balance_mv = {$opplot}.balance_mv
let vtia3_op = {$opplot}.vtia3_op
let tre = real(tloop)
let tim = imag(tloop)
wrdata loop.txt tre tim
echo "balance_mv $&balance_mv" > balance.txt
echo "vtia3_op_v $&vtia3_op" > hold.txt
.endc
.end
