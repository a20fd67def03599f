* honpixelreceiver bias: mirrors, rail servo, Rf replica loop, ambient canceller integrator
* Figures beside the devices are from the gmid tables at tt unless a corner is named.
* servo/vpass and vfb/vfbcopy are the two halves of the rail and replica loops; pixel joins them.

.include tia_stage.spice

.subckt bias vdd vss ibias vout vtia vtia3 vstar vfb vdc ics post_tail_gate post_shunt_gate comparator_tail_gate injector_gate servo vpass vfbcopy

* reference mirrors in unit devices of 0.5 uA (W 1, L 4), gm/ID 14 at L 4, 0.48 uA/um (tt),
* so that ratios hold across the width bins
xmnref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage current reference
* Three quarters of a stage at the stage density gives the stage's own vstar. The replica below is a full
* tia_stage, so that its diode and shunt split the current exactly as the TIA's do.
xmpq1 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 units of 0.5 uA, three quarters of the stage current
xmpq2 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq3 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq4 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq5 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq6 vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnq1 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; three of a stage's input units as a diode, at the stage density
xmnq2 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmnq3 vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* replica stage, self-biased on vtia
xreplica vstar vstar vtia vcsr vss tia_stage
xmcsr vcsr vcsr vtia vtia sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; shunt gate generator as in the TIA
* shunt currents for the TIA and the replica
* Each is a stage input unit at vstar, so the shunts take a fixed share of whatever the
* stage current is and the diode's share holds over mismatch and corners.
xmncsr vcsr vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; a quarter of the stage current
xmnics ics vstar vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* rail servo OTA: pair at 0.1 uA a side, gm/ID 24 at L 4, 0.027 uA/um (tt); W 4 / L 4 keeps
* its offset near 2 mV
* The L 8 mirror keeps drain-induced offset small although its two drains sit 0.3 V apart.
xm1s servo_mirror vstar servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2s servo vref servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3s servo_mirror servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4s servo servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmts servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmts2 servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass devices, matched 13 : 4.5 to the rail loads; about 0.25 V of Vsd at ss_cold
xmpass vtia vpass vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpass3 vtia3 vpass vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* vtia3 is tied to vtia through 60 kohm: its 0.7 us time constant with the reservoir leaves
* vtia3 a current source at the chip rate, but takes out the slow difference between the
* rails that the pass devices' mismatch and start-up leave
xrtie vtia vtia3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
* dominant pole of the servo, on the pass gates against vdd, with a zero near 100 kHz from
* 510 kohm in series: it cancels the vtia pole (about 40 uS on 20 pF) and lets the gates slew
xrzpass vpass vpz vss sky130_fd_pr__res_xhigh_po w=0.35 l=75
xmcpass vdd vpz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* rail reservoirs, about 20 pF and 12 pF of MOS capacitance
xmcr1 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr2 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr3 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr4 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr5 vss vtia vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr6 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr7 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcr8 vss vtia3 vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Rf replica: 100 nA through the copy and through res_xhigh_po, both returned to vstar
* The copy spans vstar to vstar + 50 mV, so its large-signal resistance reads about 9% above
* the small-signal one of Rf at zero bias. The reference is 545 kohm to give Rf 500 kohm.
xmpa ra pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc rc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcopy ra vfbcopy vstar vstar sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrref rc vstar vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
xmnret vstar ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica OTA, tail 1 uA so that vfb slews 0.5 V/us at start-up, pair at gm/ID 22 at L 4 (tt);
* the W 4 / L 8 mirror leaves vfb room up to vdd - 0.15 V at ss_cold
xm1r replica_mirror ra replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2r vfb rc replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3r replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4r vfb replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtr1 replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtr2 replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds vfb against the charge that Rf's channel couples in
xmcfb vss vfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ambient canceller integrator, tail 21 nA into 3.5 pF: the loop crosses over between 7 and
* 12 kHz at 0.5 uA ambient, well below the post amplifier's 80 kHz average
* PMOS pair so that the balanced output sits near the sink's gate range. The vstar side is
* 1.5 times as wide, so the loop aims vout at vstar - 14 mV (n UT ln 1.5) and the sink stays
* off at zero ambient rather than creeping on the stages' own offset.
xm1c1 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c2 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c3 canceller_mirror vstar canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c1 vdc vout canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c2 vdc vout canceller_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c canceller_mirror canceller_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4c vdc canceller_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtc canceller_tail pbias canceller_source vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtc2 canceller_source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcint vdc vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* post amplifier and comparator biases, 0.5 uA diodes
xmpnpa post_tail_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnnpa post_tail_gate post_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnppa post_shunt_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpppa post_shunt_gate post_shunt_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpncmp comparator_tail_gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnncmp comparator_tail_gate comparator_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector reference, 100 nA
xmninj injector_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpinj injector_gate injector_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* operating point start
* The poly body expression overflows when gmin stepping passes through large voltages, so
* the operating point starts near the real one (tt).
.nodeset v(vtia)=1.12 v(vtia3)=1.12 v(xrtie.t1)=1.12 v(xrtie.t2)=1.12 v(vpass)=1.2 v(servo)=1.2 v(vpz)=1.2 v(xrzpass.t1)=1.2 v(xrzpass.t2)=1.2
.nodeset v(vstar)=0.545 v(vref)=0.545 v(vcsr)=0.55 v(rc)=0.6 v(ra)=0.6 v(xrref.t1)=0.6 v(xrref.t2)=0.545 v(vfb)=1.25 v(pbias)=1.05 v(ibias)=0.68
.ends
