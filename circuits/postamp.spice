* honpixelreceiver post amplifier

.subckt postamp vdd vss vin vstar outp outn post_tail_gate post_shunt_gate

* average
* The capacitor holds vout's average and the pair sees vout less that average, about vstar.
* Both pair gates then stay at vstar in overload, where vout's own average falls by half the
* compressed swing and starved both sides of a pair that took the average directly.
xcavg vin vac sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, passes 0.81 of vout to the pair's 0.22 pF gate
xravg vac vstar vss sky130_fd_pr__res_xhigh_po w=0.35 l=292 ; 2 Mohm, tau about 2.6 us with the gate

* stage A shunt gate
* The gate is made from 0.85 of a copy of the pair at vstar, so the shunts stay at 0.85 of the
* pair's pinned current at every corner.
xmnra pga vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=5.1 l=7 ad=1.48 as=1.48 pd=10.78 ps=10.78 ; 0.85 of a pair device
xmpra pga pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for the shunts, 1 : 1

* stage A pseudo-differential pair
* The tables have no L 7. The pair sits at vstar (0.545 V, tt), where the operating point
* gives 1.86 uA a side at gm/ID 13. The load devices are large so that their current spread,
* referred through the pair's gm, stays near 1 mV.
xma1 a1 vac vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; WL 42 um2 for about 1 mV of threshold spread
xma2 a2 vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmda1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the remaining 0.15 of the pair current, gm/ID 14 at L 2, 0.096 uA/um (tt), gain about 4
xmda2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa1 a1 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 5.6 at L 8, 0.39 uA/um (tt), strong inversion for a low current spread
xmsa2 a2 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage B tailed pair
xmb1 outn a1 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA a side, gm/ID 22 at L 2, 0.118 uA/um (tt)
xmb2 outp a2 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb tailb post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, two copies of the 0.5 uA bias diode
xmdb1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/4 of the side current, gm/ID 15 at L 1, 0.137 uA/um (tt), gain about 5
xmdb2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb1 outn post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.125 uA/um like the bias diode, gm/ID 10.2 at L 4, 0.141 uA/um, Vdsat 0.15 V (tt)
xmsb2 outp post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwp outp vss 3f
cwn outn vss 3f

* operating point start
* The poly body expression overflows when gmin stepping passes through large voltages, so
* the operating point starts near the real one.
.nodeset v(vac)=0.545 v(xravg.t1)=0.545 v(xravg.t2)=0.545
.ends
