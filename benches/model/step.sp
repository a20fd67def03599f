honpixelreceiver model step: the pixel's response at the comparator's input to a chip step
.include {header}
.include {netlist}
.include {root}/circuits/pixel.spice
.param iamb={ambient} istep={step}

vdd vdd 0 {{vdd}}
iref vdd ibias 1u
cpd pd 0 2p
iamb 0 pd {{iamb}}
isig 0 pd pwl(0 0 {start}n 0 {edge}n {{istep}})
xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* offset loop held
* For the response the trim is held 5 mV above its settled value, as in the figures deck, so
* the comparator sits decided towards light and the light step only pushes it further. A
* comparator that switched would put its own kickback on outp and outn. For the comparator's
* delay it is held 5 mV below, so that the step switches it.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
set num_threads=1
optran 1 1 1 100n 2m 0
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + {trim}
alter vhold dc = $&trim_held
alter rhold = 1
tran 2n {stop}n 0 2n
let decision = v(xdut.xcore.outp) - v(xdut.xcore.outn)
let vout = v(xdut.vout)
let rxd = v(rxd)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata step.txt decision vout rxd supply
.endc
.end
