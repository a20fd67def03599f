honpixelreceiver start-up: vdd and the reference ramp from zero, settling of the rails, vfb and vdc
.param iamb=0

.include circuits/pixel.spice

* supply and reference: 0 until 1 us, full at 2 us; the DC values give the final operating point
vdd vdd 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
iref vdd ibias dc 1u pwl(0 0 1u 0 2u 1u)

* photodiode, ambient
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save vdd xdut.xcore.vtia xdut.xcore.vtia3 xdut.vfb xdut.vdc

* final values from the operating point at full supply
op
let final_vtia = v(xdut.xcore.vtia)
let final_vtia3 = v(xdut.xcore.vtia3)
let final_vfb = v(xdut.vfb)
let final_vdc = v(xdut.vdc)
let final_vdd = v(vdd)
set opplot = $curplot

tran 10n 30u 0 10n
let tstop = 30u
let vdd_final = {$opplot}.final_vdd

* vdd at 90%
let above = v(vdd) ge 0.9 * vdd_final
let t90 = vecmin(time * above + (1 - above))

* Each node's band is 1% of its final value or 5 mV, whichever is larger. A node still
* outside its band at the end, moving by more than half its band over the last 5 us, or
* whose final value sits at a rail fails the row with 1000 us.
let late = time ge (tstop - 5u)
let last = length(time) - 1

let final = {$opplot}.final_vtia
let node = v(xdut.xcore.vtia)
let band = 0.01 * abs(final)
if band < 5m
  let band = 5m
end
let outside = abs(node - final) gt band
let tlast = vecmax(time * outside)
let settle_vtia_us = 1e6 * (tlast - t90)
if settle_vtia_us < 0
  let settle_vtia_us = 0
end
let drift = vecmax(node * late - (1 - late) * 10) - vecmin(node * late + (1 - late) * 10)
if outside[last] > 0 or drift > band / 2 or final < 0.1 or final > vdd_final - 0.05
  let settle_vtia_us = 1000
end
let drift_vtia_mv = 1e3 * drift
let band_vtia_mv = 1e3 * band

let final = {$opplot}.final_vtia3
let node = v(xdut.xcore.vtia3)
let band = 0.01 * abs(final)
if band < 5m
  let band = 5m
end
let outside = abs(node - final) gt band
let tlast = vecmax(time * outside)
let settle_vtia3_us = 1e6 * (tlast - t90)
if settle_vtia3_us < 0
  let settle_vtia3_us = 0
end
let drift = vecmax(node * late - (1 - late) * 10) - vecmin(node * late + (1 - late) * 10)
if outside[last] > 0 or drift > band / 2 or final < 0.1 or final > vdd_final - 0.05
  let settle_vtia3_us = 1000
end
let drift_vtia3_mv = 1e3 * drift
let band_vtia3_mv = 1e3 * band

let final = {$opplot}.final_vfb
let node = v(xdut.vfb)
let band = 0.01 * abs(final)
if band < 5m
  let band = 5m
end
let outside = abs(node - final) gt band
let tlast = vecmax(time * outside)
let settle_vfb_us = 1e6 * (tlast - t90)
if settle_vfb_us < 0
  let settle_vfb_us = 0
end
let drift = vecmax(node * late - (1 - late) * 10) - vecmin(node * late + (1 - late) * 10)
if outside[last] > 0 or drift > band / 2 or final < 0.1 or final > vdd_final - 0.05
  let settle_vfb_us = 1000
end
let drift_vfb_mv = 1e3 * drift
let band_vfb_mv = 1e3 * band

let final = {$opplot}.final_vdc
let node = v(xdut.vdc)
let band = 0.01 * abs(final)
if band < 5m
  let band = 5m
end
* Below 0.2 V of gate drive the sink carries under 0.2 nA at every corner (0.16 nA at
* ff_hot), which the input cannot tell from off. At zero ambient the sink is meant to be off,
* so a vdc that stays below 0.2 V, with its final value there too, counts as settled, and only
* the high rail marks a stuck integrator.
let off = (node le 0.2) * (final le 0.2)
let outside = (abs(node - final) gt band) * (1 - off)
let tlast = vecmax(time * outside)
let settle_vdc_us = 1e6 * (tlast - t90)
if settle_vdc_us < 0
  let settle_vdc_us = 0
end
let drift = vecmax(node * late - (1 - late) * 10) - vecmin(node * late + (1 - late) * 10)
if final le 0.2
  let drift = 0
end
if outside[last] > 0 or drift > band / 2 or final > vdd_final - 0.05
  let settle_vdc_us = 1000
end
let drift_vdc_mv = 1e3 * drift
let band_vdc_mv = 1e3 * band

* the latest node sets the figure
let settle_us = settle_vtia_us
if settle_vtia3_us > settle_us
  let settle_us = settle_vtia3_us
end
if settle_vfb_us > settle_us
  let settle_us = settle_vfb_us
end
if settle_vdc_us > settle_us
  let settle_us = settle_vdc_us
end
if t90 > tstop
  let settle_us = 1000
end

let t90_us = 1e6 * t90
print t90_us settle_vtia_us settle_vtia3_us settle_vfb_us settle_vdc_us
print band_vtia_mv band_vtia3_mv band_vfb_mv band_vdc_mv
print drift_vtia_mv drift_vtia3_mv drift_vfb_mv drift_vdc_mv
print settle_us
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(xdut.xcore.vtia) v(xdut.xcore.vtia3) v(xdut.vfb) v(xdut.vdc)
.endc
.end
