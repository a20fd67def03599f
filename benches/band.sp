honpixelreceiver decision band: transfer from pd to the comparator's input
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point, and the signal the transfer is taken from
cpd pd 0 2p
iamb 0 pd {iamb}
isig 0 pd dc 0 ac 1

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* offset loop held
* The trim is held 5 mV above the value that it settles to, which decides the comparator and
* leaves the post amplifier's gain as it is at the balance.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save xdut.vout xdut.xcore.vstar xdut.xcore.outp xdut.xcore.outn xdut.xcore.xpost.trim xdut.xcore.post_tail_gate
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 5m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.vout) - v(xdut.xcore.vstar))
set opplot = $curplot

* band: the upper -3 dB point against the value at 500 kHz, above the coupling's high pass
ac dec 40 100k 200meg
let decision = mag(v(xdut.xcore.outp) - v(xdut.xcore.outn))
meas ac d_band find decision at=500k
meas ac d_peak max decision from=500k to=200meg
meas ac f3db when decision=0.7071*d_band fall=last
let band_mhz = f3db / 1e6
let peaking_db = 20 * log10(d_peak / d_band)

* An operating point off balance is not the receiver the row asks about.
let balance_mv = {$opplot}.balance_mv
if abs(balance_mv) > 50
  echo "band: operating point off balance, so no band figure"
  print peaking_db balance_mv
else
  print band_mhz peaking_db balance_mv
end
.endc
.end
