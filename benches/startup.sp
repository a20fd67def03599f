honpixelreceiver start-up: vdd and the reference ramp from zero, settling of the rails, vfb, vdc and the offset trim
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
* The trim acts against post_tail_gate, the fixed sink's gate, so both are kept: a step of
* post_tail_gate that the trim follows moves both sinks alike and is no offset.
save vdd xdut.xcore.vtia xdut.vtia3 xdut.vfb xdut.vdc xdut.xcore.xpost.trim xdut.xcore.post_tail_gate

* final values from the operating point at full supply
op
let final_vtia = v(xdut.xcore.vtia)
let final_vtia3 = v(xdut.vtia3)
let final_vfb = v(xdut.vfb)
let final_vdc = v(xdut.vdc)
let final_trim = v(xdut.xcore.xpost.trim)
let final_trim_base = v(xdut.xcore.post_tail_gate)
let final_vdd = v(vdd)
set opplot = $curplot

tran 10n 30u 0 10n
let vdd_final = {$opplot}.final_vdd

* waveforms and final values go to the bench's post, which reads the settling times
let final_vtia = {$opplot}.final_vtia
let final_vtia3 = {$opplot}.final_vtia3
let final_vfb = {$opplot}.final_vfb
let final_vdc = {$opplot}.final_vdc
let final_trim = {$opplot}.final_trim
let final_trim_base = {$opplot}.final_trim_base
echo "vdd $&vdd_final" > finals.txt
echo "vtia $&final_vtia" >> finals.txt
echo "vtia3 $&final_vtia3" >> finals.txt
echo "vfb $&final_vfb" >> finals.txt
echo "vdc $&final_vdc" >> finals.txt
echo "trim $&final_trim" >> finals.txt
echo "trim_base $&final_trim_base" >> finals.txt
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.vfb) v(xdut.vdc) v(xdut.xcore.xpost.trim) v(xdut.xcore.post_tail_gate)
.endc
.end
