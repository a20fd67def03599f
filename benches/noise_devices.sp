honpixelreceiver input noise by generator, 100 kHz to 5 MHz
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient, and the signal source that the noise is referred to
cpd pd 0 2p
iamb 0 pd {iamb}
isig 0 pd dc 0 ac 1

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* KLU cannot run .noise, so the deck asks for the sparse solver in case a global option
* selects KLU.
.option sparse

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

* operating point: the canceller holds vout near vstar
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 20m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.vout) - v(xdut.xcore.vstar))
echo "balance_mv $&balance_mv" > balance.txt

* The last argument asks for one summary per frequency point, which is what makes ngspice
* keep every generator, and sqrnoise keeps the integrals as powers so that they add.
set sqrnoise
set numdgt = 10
noise v(xdut.vout) isig dec 40 100k 5meg 1
* the integrated totals are the current plot after the analysis
print all > generators.txt
.endc
.end
