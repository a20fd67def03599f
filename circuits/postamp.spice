* honpixelreceiver post amplifier: RC average, pseudo-differential pair, tailed pair

.subckt postamp vdd vss vin vstar outp outn post_tail_gate post_shunt_gate

* average, tau 2 us: 2 Mohm of res_xhigh_po and 1 pF of MIM
xravg vin vavg vss sky130_fd_pr__res_xhigh_po w=0.35 l=292
xcavg vavg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* The poly body expression overflows when gmin stepping passes through large voltages, so
* the operating point starts near the real one.
.nodeset v(vavg)=0.6 v(xravg.t1)=0.6 v(xravg.t2)=0.6

* stage A shunt gate from 0.85 of a copy of the pair at vstar, so the shunts stay 0.85 of the pinned current
xmnra pga vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=7 ad=0.74 as=0.74 pd=5.68 ps=5.68
xmpra pga pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage A: at vstar, gm/ID 10.3 at L 8, 0.48 uA/um (tt), so about 1.8 uA a side; WL of 21 um2
* for 1.4 mV of threshold spread a device
* Load devices are large so that their current spread, referred through gm, stays near 1 mV.
xma1 a1 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma2 a2 vavg vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
* diodes carry the remaining 0.15 in weak inversion, gm/ID 17 at L 2 (tt), gain about 4
xmda1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmda2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunts at gm/ID near 10, for a low current spread and 0.2 V of Vdsat
xmsa1 a1 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa2 a2 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage B: tailed pair, 1 uA tail, diodes at 1/4 of the side current, gain about 4
xmb1 outn a1 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 outp a2 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb tailb post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shunts at the density of the bias diode, 0.125 uA per square, saturated at 0.12 V
xmsb1 outn post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsb2 outp post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire loads
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwp outp vss 3f
cwn outn vss 3f
.ends
