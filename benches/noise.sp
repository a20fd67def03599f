honpixelreceiver input noise: .noise at vout, referred to a current into pd, 100 kHz to 5 MHz
.param iamb=0

.include circuits/pixel.spice

* every block, for a configuration that lists only some of them
.include build/netlists/bias.spice
.include build/netlists/tia.spice
.include build/netlists/postamp.spice
.include build/netlists/comparator.spice
.include build/netlists/injector.spice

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
set opplot = $curplot

noise v(xdut.vout) isig dec 40 100k 5meg
* the integrated totals are the current plot after the analysis
let in_rms_na = 1e9 * inoise_total
let out_rms_mv = 1e3 * onoise_total

* An operating point off balance is not the receiver the row asks about, so it gives no
* noise figure and the row reads not measured.
let balance_mv = {$opplot}.balance_mv
if abs(balance_mv) > 50
  echo "noise: operating point off balance, so no noise figure"
  print out_rms_mv balance_mv
else
  print in_rms_na out_rms_mv balance_mv
end
.endc
.end
