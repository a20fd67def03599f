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
* Under the free loop the operating point leaves the comparator balanced, and a small-signal
* analysis through that balance sees gains that no decided comparator has. The trim is
* held at the value that its operating point settles to, where the chips' duty keeps it.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
set num_threads=1
optran 1 1 1 100n 2m 0
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 0
alter vhold dc = $&trim_held
alter rhold = 1
tran 2n {stop}n 0 2n
let decision = v(xdut.xcore.outp) - v(xdut.xcore.outn)
let vout = v(xdut.vout)
set wr_singlescale
set wr_vecnames
wrdata step.txt decision vout
.endc
.end
