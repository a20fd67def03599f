honpixelreceiver Rf replica loop: phase margin between vfb and vfbcopy by Tian's double injection
.param iamb=0

.include circuits/pixel.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode, ambient in the operating point
cpd pd 0 2p
iamb 0 pd {iamb}

xdut vdd 0 ibias pd 0 0 rxd vout vout servo servo vfb vfbcopy vdc vdc pixel_open
crxd rxd 0 5f

* probe: the replica OTA drives vfb, vfbcopy is the replica copy's gate
vprobe vfb vfbcopy dc 0 ac 1
iprobe 0 vfbcopy dc 0 ac 0

* The break is at a gate, where voltage injection alone is nearly exact (within about
* 1 degree here). Both runs are kept so that every loop bench uses the same formula:
*   tv = -v(vfb)/v(vfbcopy), ti = -i(vprobe)/(i(vprobe) + 1), t = (tv*ti - 1)/(tv + ti + 2)
* The derivation is in the TIA loop bench.

.control
* A failed operating point falls back to a transient one; make it long enough to settle.
optran 1 1 1 100n 2m 0
save vfb vfbcopy vprobe#branch xdut.xbias.ra xdut.xbias.rc

* operating point: the OTA holds the copy's drain on the resistor's
op
let balance_mv = 1e3 * (v(xdut.xbias.ra) - v(xdut.xbias.rc))
set opplot = $curplot

* run 1: voltage injection
ac dec 50 1 1g
let va = v(vfb)
let vb = v(vfbcopy)
set vplot = $curplot

* run 2: current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1g
let ib = i(vprobe)

let tv = -{$vplot}.va / {$vplot}.vb
let ti = -ib / (ib + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)

* unity crossings, worst margin
* The phase is wrapped into (-180, 180] and the margin is its distance from -1.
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
