honpixelreceiver trip points: post amplifier and comparator referred to the TIA output
* vin ramps slowly about vstar through the TIA's output impedance. The decision is taken
* against the average held on its coupling capacitor, so the trip points are read at the pair's
* gate (vac - vstar) and referred back to vin.

vdd vdd 0 {vdd}
iref vdd ibias 1u

xbias vdd 0 ibias vin vtia vtia3 vstar vfb vdc ics vcs post_tail_gate post_shunt_gate comparator_tail_gate injector_gate servo servo vfb vclamp bias
xpost vdd 0 vin vstar outp outn post_tail_gate post_shunt_gate rxd postamp
xcmp vdd 0 outp outn rxd comparator_tail_gate comparator
crxd rxd 0 5f

* triangle of +/-40 mV at 10 mV/us, then an AC source for the gain
vramp vsrc vstar dc 0 ac 1 pwl(0 0 4u 0 8u 40m 16u -40m 24u 40m 32u -40m)
rsrc vsrc vin 50k

* offset loop hold
* The triangle is not DC-balanced like the chips, so a free loop would follow it. The loop's
* integrator is therefore held at the value that its own operating point settles to. Its
* capacitor returns to post_tail_gate, so the hold follows that node too. With trim_held = 1
* the trim is held at post_tail_gate instead, where the capacitor leaves it at power-up.
.param trim_held = 0
.csparam trim_held_flag = {trim_held}
rhold xpost.trim trim_hold 1e15
ehold trim_base 0 post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
op
let trim_offset = (v(xpost.trim) - v(post_tail_gate)) * (1 - trim_held_flag)
let trim_decided = trim_offset + 20m
set trim_decided = $&trim_decided
alter vhold dc = $&trim_offset
alter rhold = 1

save v(rxd) v(vin) v(xpost.vac) v(vstar) v(outp) v(outn) v(vdd)
tran 2n 32u 0 5n
let diff = v(xpost.vac) - v(vstar)
let half = v(vdd) / 2
meas tran light1 find diff when v(rxd)=half rise=1 from=8u
meas tran dark1 find diff when v(rxd)=half fall=1 from=16u
meas tran light2 find diff when v(rxd)=half rise=1 from=24u
let light = (light1 + light2) / 2
let gate_offset = (light + dark1) / 2
let gate_hysteresis = dark1 - light
set tranplot = $curplot

* The settled loop leaves the latch balanced, and a gain read through a balanced latch means
* nothing, so the held trim is moved 20 mV to decide it.
alter vhold dc = $trim_decided

* The pair's gate capacitance divides the coupling capacitor's signal, so the trip points
* at the gate are referred back to the TIA output by the coupling at the chip rate.
ac dec 5 100k 10meg
let gain_db = db(v(outp) - v(outn))
let coupling_db = db(v(xpost.vac) / v(vin))
meas ac gain_1m find gain_db at=1meg
meas ac coupling_1m find coupling_db at=1meg
let gain = 10^(gain_1m / 20)
let coupling = 10^(coupling_1m / 20)
let offset_mv = 1e3 * {$tranplot}.gate_offset / coupling
let hysteresis_mv = 1e3 * {$tranplot}.gate_hysteresis / coupling
print offset_mv hysteresis_mv coupling gain
.endc
.end
