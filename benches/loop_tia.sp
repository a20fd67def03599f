honpixelreceiver TIA loop: phase margin between vout and vrf by Tian's double injection
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd vout vrf servo servo vfb vfb vdc vdc pixel_open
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

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save vout vrf vprobe#branch xdut.vstar

* operating point: the canceller holds vout near vstar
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

* unity crossings, worst margin
* The phase is wrapped into (-180, 180] and the margin is its distance from -1,
* because the opened loop can hold a right-half-plane pair (the canceller around
* the open amplifier) that turns the unwrapped phase by +360.
let gdb = db(tloop)
let phase = 180 / pi * cph(tloop)
let freq = real(frequency)
let last = length(gdb) - 1
let pm_deg = 1000
let crossover_hz = 0
let k = 1
while k <= last
  if gdb[k-1] * gdb[k] <= 0 and gdb[k-1] <> gdb[k]
    let w = gdb[k-1] / (gdb[k-1] - gdb[k])
    let angle = phase[k-1] + w * (phase[k] - phase[k-1])
    let angle = angle - 360 * floor((angle + 180) / 360)
    let margin = 180 - abs(angle)
    if margin < pm_deg
      let pm_deg = margin
      let crossover_hz = freq[k-1] * (freq[k] / freq[k-1]) ^ w
    end
  end
  let k = k + 1
end

* no crossing, positive feedback or an operating point off balance all fail the row
let gain_lf_db = gdb[0]
let balance_mv = {$opplot}.balance_mv
if pm_deg > 999
  let pm_deg = -180
end
if real(tloop[0]) <= 0
  let pm_deg = -180
end
if abs(balance_mv) > 50
  let pm_deg = -180
end

print pm_deg crossover_hz gain_lf_db balance_mv
.endc
.end
