* honpixelreceiver post amplifier

.subckt postamp vdd vss vin vstar outp outn post_tail_gate post_shunt_gate rxd

* average
* The capacitor holds vout's average and the pair sees vout less that average, about vstar.
* Both pair gates then stay at vstar in overload, where vout's own average falls by half the
* compressed swing and starved both sides of a pair that took the average directly.
xcavg vin vac sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, passes 0.81 of vout to the pair's 0.22 pF gate
xravg vac vstar vss sky130_fd_pr__res_xhigh_po w=0.35 l=292 ; 2 Mohm, tau about 2.6 us with the gate

* stage A shunt gate
* The gate is made from a copy of the pair at vstar, so the shunts track the pair's pinned current
* at every corner. The trim sinks add their own current to each side. The diodes keep a
* third of it, which holds stage A's gain under 3, because a gain of 4 to 10 drove stage B
* out of its linear range at 40 nA and the filter then slewed.
xmnra pga vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=7 ad=0.74 as=0.74 pd=5.68 ps=5.68 ; 0.42 of a pair device, mirrored 1 : 2.25, so the diodes keep 0.98 uA beside the trim sinks (tt)
xmpra pga pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for the shunts, 1 : 2.25 at half the current of a 1 : 1 copy

* stage A pseudo-differential pair
* The tables have no L 7. The pair sits at vstar (0.545 V, tt), where the operating point
* gives 1.86 uA a side at gm/ID 13. The load devices are large so that their current spread,
* referred through the pair's gm, stays near 1 mV.
xma1 a1 vac vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; WL 42 um2 for about 1 mV of threshold spread
xma2 a2 vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmda1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the pair and trim current less the shunt's, 0.98 uA, gm/ID 10.9 at L 2 (tt), gain 2.3 (tt) and 2.35 (ss_cold), so stage B stays linear at 40 nA
xmda2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa1 a1 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=8 ad=1.31 as=1.31 pd=9.58 ps=9.58 ; gm/ID 5.6 at L 8, 0.39 uA/um (tt), strong inversion for a low current spread; W 4.5 takes the trim sinks' current
xmsa2 a2 pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=8 ad=1.31 as=1.31 pd=9.58 ps=9.58

* offset loop
* The pump integrates the decision onto the gate of a2's trim sink, so the loop holds the
* chips' duty at one half. That nulls the offset of the pair, both stages and the comparator,
* which the chips allow because Manchester code is DC-balanced. The trim slews at about
* 0.62 mV/us at the pair's gate (tt), too slowly to follow a chip or a two-chip run. In the dark
* there is nothing to balance, so the loop walks the threshold to and fro across the hysteresis
* and rxd toggles with pulses of about 1.3 us (tt).
xmir rxdb rxd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; rxd's complement for the pump, small to load rxd little
xmip rxdb rxd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump input filters
* A pair switched by the chips themselves pumped about a nA more one way than the other at
* ff_hot, a tenth of its tail, so it sees rxd and its complement through RC filters instead.
* Low-threshold transmission gates make the resistors, because a res_xhigh_po here gave gmin
* stepping a false operating point with a filter node at 774 kV, and regular-threshold gates
* hardly conduct at mid supply at 1.62 V.
xmfln1 rxd vdd light_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 155 kohm (tt), three gates in series for tau near 0.8 us
xmflp1 rxd vss light_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfln2 light_1 vdd light_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmflp2 light_1 vss light_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfln3 light_2 vdd pump_light vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmflp3 light_2 vss pump_light vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdn1 rxdb vdd dark_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdp1 rxdb vss dark_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdn2 dark_1 vdd dark_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdp2 dark_1 vss dark_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdn3 dark_2 vdd pump_dark vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfdp3 dark_2 vss pump_dark vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcfl vss pump_light vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 1.7 pF at mid supply (tt)
xmcfd vss pump_dark vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pump
xmlt pump_tail post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 11 nA (tt), 8 to 15 nA at the corners, far above the pA of leakage at 125 C
xmlp1 trim pump_light pump_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 7.7 mV of pair spread, 0.2% of duty against the filtered swing
xmlp2 pump_mirror pump_dark pump_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlm1 pump_mirror pump_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.42 mV of threshold spread
xmlm2 trim pump_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim capacitor
* The trim is held against post_tail_gate, not ground, so it rises with the fixed sink's gate
* at power-up and stage A starts balanced. The pump then only has to take out the offset.
* A MOS capacitor would sit at zero gate voltage there and give little capacitance.
xclt1 trim post_tail_gate sky130_fd_pr__cap_mim_m3_1 w=37 l=37 ; 5.5 pF with its twin, 2 mV/us at full pump current
xclt2 trim post_tail_gate sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* trim sinks
xmta1 a1 post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; 0.58 uA, gm/ID 12.5 (tt), 0.30 of the pair's gm
xmta2 a2 trim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; cut off, it moves the pair's gate 24 mV (tt) and 18 mV (ss_cold), beyond the 3-sigma offset of 6 mV, to take up part of the duty error that a long 1 uA stream leaves

* stage B tailed pair, the decision filter
* The decision band is set here, after a stage that limits symmetrically, since a band
* limit ahead of the pair filtered the asymmetric overload waveform and moved its edges
* unequally. Each side's pole is the diode's gm against its own gate and the MOS capacitor.
* The diode carries half the tail in weak inversion, so its gm falls as 1/T while Rf falls
* and the TIA widens when hot. The capacitors are MOS in inversion, which hold within 1%
* over the corners, where a MIM's +/-11% would move the band the wrong way.
xmb1 fn a1 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.59 uA a side, gm/ID 22 at L 2 (tt), linear to about 25 mV at its gate
xmb2 fp a2 tailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb tailb post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.18 uA, two copies of the bias diode
xmdb1 fn fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; whole side current, 0.038 uA/um, gm/ID 14.8 (tt), 18.1 (ss_cold), 13.0 (ss_hot), 12.5 (ff_hot)
xmdb2 fp fp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfb1 vss fn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=4.8 ad=0.75 as=0.75 pd=5.78 ps=5.78 ; 100 fF beside the diode's 165 to 205 fF, 7.5 fF/um2 in inversion; sets the band at 3.1 to 3.6 MHz
xmfb2 vss fp vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=4.8 ad=0.75 as=0.75 pd=5.78 ps=5.78

* stage C tailed pair
* Gain after the filter, so the comparator's delay, window and mismatch stay small at the
* TIA output. Its own pole lies far above the band.
xmc1 outn fp tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA a side, gm/ID 22 at L 2, 0.118 uA/um (tt)
xmc2 outp fn tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc tailc post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, two copies of the 0.5 uA bias diode
xmdc1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/4 of the side current, gm/ID 15 at L 1, 0.137 uA/um (tt), gain about 5
xmdc2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc1 outn post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.125 uA/um like the bias diode, gm/ID 10.2 at L 4, 0.141 uA/um, Vdsat 0.15 V (tt)
xmsc2 outp post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwfp fp vss 3f
cwfn fn vss 3f
cwp outp vss 3f
cwn outn vss 3f

* operating point start
* The poly body expression overflows when gmin stepping passes through large voltages, so
* the operating point starts near the real one.
.nodeset v(vac)=0.545 v(xravg.t1)=0.545 v(xravg.t2)=0.545
.ends
