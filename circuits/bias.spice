* honpixelreceiver bias: mirrors, rail servo, shunt-gate filter, Rf replica loop, swing clamp gate, ambient canceller integrator
* Sizing figures are from the gm/ID tables at tt unless a corner is named.
* servo/vpass and vfb/vfbcopy are the two halves of the rail and replica loops, which pixel joins.

.include tia_stage.spice

.subckt bias vdd vss ibias vout vtia vtia3 vstar vfb vdc ics vcs post_tail_gate post_shunt_gate comparator_tail_gate injector_gate servo vpass vfbcopy vclamp

* reference mirrors
* Every mirror is built from repeated W 1 / L 4 units of 0.5 uA, so that ratios hold across the width bins.
xmnref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA a unit, gm/ID 14 at L 4, 0.48 uA/um
xmnref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/ID 6.5 at L 4, strong inversion
xmpp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage current reference
* Three quarters of a stage at the stage density gives the stage's own vstar.
xmpq1 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 units, 3 uA
xmpq2 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq3 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq4 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq5 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq6 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnq1 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; three stage input units as a diode, 1 uA each
xmnq2 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmnq3 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* replica stage
xreplica vstar vstar vtia vcsr vss tia_stage
xmcsr vcsr vcsr vtia vtia sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; shunt gate generator as in the TIA

* shunt currents
* Each is a stage input unit at vstar, so the shunts take a fixed share of whatever current
* the replica sets and the diodes' share holds over mismatch and corners.
xmncsr vcsr vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; a quarter of the stage current, for the replica
xmnics ics vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; for the TIA

* shunt gate filter
* The generator's noise would reach each shunt doubled and take a large share of the
* input noise, so the TIA's shunt gate goes through 2 Mohm and 1 pF to vtia (80 kHz).
xrcs ics vcs vss sky130_fd_pr__res_xhigh_po w=0.35 l=290
xccs vcs vtia sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* rail servo OTA
xm1s servo_mirror vstar servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.32 uA a side, gm/ID 21 at L 4, offset near 2 mV
xm2s servo vref servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3s servo_mirror servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 8 against drain-induced offset, W 2 keeps xm4s saturated under a high vpass at ff_hot
xm4s servo servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail current and the zero resistor are set as a pair. Twice the current into half the
* resistor keeps the crossover, lets the pass gates slew twice as fast at start-up and halves
* the noise power that the pair's current puts across the resistor.
xmts servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four units, 0.64 uA at tt with their drains near 0.1 V
xmts2 servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmts3 servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmts4 servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass devices
xmpass vtia vpass vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; 26 : 7.5 like the rail loads (14 and 4 uA), about 0.25 V of Vsd at ss_cold
xmpass3 vtia3 vpass vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58

* rail tie
* With the reservoir, 25 kohm is 0.9 us, so vtia3 stays a current source at the chip rate
* while the slow difference that the pass devices' mismatch and start-up leave is taken out.
* At 60 kohm vtia3 held still under a 40 nA step, and the TIA's step at ff_hot overshot 4.6%
* against 4.3%. The tie is three L 10 units in parallel, because a single L 3.5 resistor gave
* gmin stepping a false operating point with its body at tens of volts.
xrtie1 vtia vtia3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; 25 kohm together at tt
xrtie2 vtia vtia3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xrtie3 vtia vtia3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10

* servo compensation
* The dominant pole sits on the pass gates, and 270 kohm in series gives a zero near 170 kHz,
* under the crossover (230 to 490 kHz over the corners), and lets the gates slew.
xrzpass vpass vpz vss sky130_fd_pr__res_xhigh_po w=0.35 l=37 ; 270 kohm at tt
xmcpass vdd vpz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 3.4 pF to vdd

* rail reservoirs
* Above the servo's crossover, noise at the pass gates reaches each rail as gm / (2 pi f C),
* and stage 1's output follows vtia, so the reservoirs set the rail's share of the input
* noise. Both rails move stage 1's gate in the same sense, so vtia3 grows with vtia.
xmcr1 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 15 units on vtia, about 57 pF
xmcr2 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr3 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr4 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr5 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr6 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr7 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr8 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr9 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr10 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr11 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr12 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr13 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr14 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr15 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr16 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; nine units on vtia3, about 34 pF
xmcr17 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr18 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr19 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr20 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr21 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr22 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr23 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr24 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Rf replica
* The copy spans vstar to vstar + 50 mV, so its large-signal resistance reads about 9% above
* Rf's small-signal resistance at zero bias, and the reference is drawn at 545 kohm.
xmpa ra pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 100 nA
xmpc rc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 100 nA
xmcopy ra vfbcopy vstar vstar sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a copy of Rf
xrref rc vstar vss sky130_fd_pr__res_xhigh_po w=0.35 l=80 ; 545 kohm
xmnret vstar ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; returns the 200 nA from vstar

* replica OTA
xm1r replica_mirror ra replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA a side, gm/ID 22 at L 4
xm2r vfb rc replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3r replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W 4 / L 8 leaves vfb room to vdd - 0.15 V at ss_cold
xm4r vfb replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtr1 replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA, vfb slews 0.5 V/us at start-up
xmtr2 replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcfb vss vfb vss vss sky130_fd_pr__nfet_01v8 w=26 l=15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; holds vfb against the charge that Rf's channel couples in, and gives the replica loop 55 deg at ss_cold

* swing clamp gate
* Two copies of the clamp carry 20 nA from vstar, so vclamp sits one clamp Vsg at 10 nA
* under vstar. Their wells are on vtia and the clamp's is on vdd, so the clamp's threshold
* sits higher by the body effect of vdd - vtia: 0.25 V at ss_cold, where the clamp is needed,
* and 1.2 V at ff_hot, where its replica runs out of Vsd and a clamp on vtia would leak 15%
* of Rf's conductance. The servo takes up the 20 nA drawn from vstar.
xmclr1 vclamp vclamp vstar vtia sky130_fd_pr__pfet_01v8_lvt w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 nA each, the clamp's own size
xmclr2 vclamp vclamp vstar vtia sky130_fd_pr__pfet_01v8_lvt w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnclr1 vclamp ibias clamp_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four in series, 21 nA
xmnclr2 clamp_sink1 ibias clamp_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnclr3 clamp_sink2 ibias clamp_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnclr4 clamp_sink3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The gate's capacitor returns to vdd, so the gate rises with the supply at power-up and the
* clamp stays off while vout swings. Clamping that swing shortened the offset trim's first
* pump and doubled its walk in the dark. The sink brings the gate down by about 12 us (ss_cold).
xccl vclamp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, also against the clamp's gate kick in dark chips

* ambient canceller integrator
* The vstar side is 1.5 times as wide, so the loop aims vout at vstar - 14 mV (n UT ln 1.5)
* and the sink stays off at zero ambient rather than creeping on the stages' own offset.
xm1c1 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS pair, its balanced output near the sink's gate range
xm1c2 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c3 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c1 vdc vout canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c2 vdc vout canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c canceller_mirror canceller_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4c vdc canceller_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtc canceller_tail pbias canceller_source vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 11 nA, four L 20 devices in series
xmtc2 canceller_source pbias canceller_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtc3 canceller_source2 pbias canceller_source3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtc4 canceller_source3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcint vdc vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 ; 3.5 pF, crossover 6 to 11 kHz at 0.5 uA ambient

* post amplifier and comparator biases
xmpnpa post_tail_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA diodes
xmnnpa post_tail_gate post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnppa post_shunt_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpppa post_shunt_gate post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpncmp comparator_tail_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnncmp comparator_tail_gate comparator_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector reference
xmninj injector_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 100 nA
xmpinj injector_gate injector_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* operating point start
* The poly body expression overflows when gmin stepping passes through large voltages, so
* the operating point starts near the real one (tt). The swing clamp beside Rf turns on
* hard wherever an iteration takes vout far above pd, so vout starts at its level.
.nodeset v(vtia)=1.12 v(vtia3)=1.12 v(xrtie1.t1)=1.12 v(xrtie1.t2)=1.12 v(xrtie2.t1)=1.12 v(xrtie2.t2)=1.12 v(xrtie3.t1)=1.12 v(xrtie3.t2)=1.12 v(vpass)=1.2 v(servo)=1.2 v(vpz)=1.2 v(xrzpass.t1)=1.2 v(xrzpass.t2)=1.2
.nodeset v(vstar)=0.545 v(vref)=0.545 v(vcsr)=0.55 v(rc)=0.6 v(ra)=0.6 v(xrref.t1)=0.6 v(xrref.t2)=0.545 v(vfb)=1.25 v(pbias)=1.05 v(ibias)=0.68
.nodeset v(vcs)=0.55 v(xrcs.t1)=0.55 v(xrcs.t2)=0.55 v(vclamp)=0.3 v(vout)=0.55
.ends
