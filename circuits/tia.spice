* honpixelreceiver transimpedance amplifier: three gain-3 stages, triode NMOS feedback, ambient sink
* Figures beside the devices are from the gmid tables at tt unless a corner is named.

.subckt tia vtia vtia3 vss pd vout vfb vdc ics ics3 vrf

* shunt-source gates, generated against each rail
* W 4 / L 1 at 0.5 uA is the same density as the stage diode, so the W 24 shunts carry 3 uA
xmcs ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcs3 ics3 ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1
* input device: 4 uA, gm/ID 12.8 at L 1, gm 51 uS (sets the input noise)
xmn1 o1 pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* diode: 1 uA, gm/ID 15.5, gm 15.5 uS, so the stage gain is 51 / 17 = 3
xmd1 o1 o1 vtia vtia sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1 o1 ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MOS capacitor: puts the stage 1 pole near 4 fc, about 16 MHz at tt
xmc1 vss o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2
xmn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmd2 o2 o2 vtia vtia sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 o2 ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* stage 3, on its own rail
xmn3 vout o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmd3 vout vout vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3 vout ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* feedback resistor: triode NMOS, 500 kohm at zero bias with 0.28 V of overdrive at tt
* Its body is tied to the output side, the lower terminal under light, as in an isolated p-well.
xmrf vrf vfb pd vrf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ambient sink: long device, gm 3.1 uS at 0.5 uA keeps the canceller loop slow
xmsink pd vdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
