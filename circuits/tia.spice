* honpixelreceiver transimpedance amplifier: three gain-3 stages, triode NMOS feedback, ambient sink
* Figures beside the devices are from the gmid tables at tt unless a corner is named.

.subckt tia vtia vtia3 vss pd vout vfb vdc ics ics3 vrf

* shunt-source gates, generated against each rail: four unit PMOS at 1 uA, the shunts' density
xmcs1 ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs2 ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs3 ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs4 ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs31 ics3 ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs32 ics3 ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs33 ics3 ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs34 ics3 ics3 vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt-gate filters, 2 Mohm and 1 pF to the rail (80 kHz): the generators' noise would
* otherwise reach each shunt multiplied by three and take most of the input noise
xrcs ics vcs vss sky130_fd_pr__res_xhigh_po w=0.35 l=290
xccs vcs vtia sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrcs3 ics3 vcs3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=290
xccs3 vcs3 vtia3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.nodeset v(vcs)=0.6 v(vcs3)=0.6 v(xrcs.t1)=0.6 v(xrcs.t2)=0.6 v(xrcs3.t1)=0.6 v(xrcs3.t2)=0.6

* stages 1 to 3, stage 3 on its own rail
xs1 o1 pd vtia vcs vss tia_stage
xs2 o2 o1 vtia vcs vss tia_stage
xs3 vout o2 vtia3 vcs3 vss tia_stage

* MOS capacitor on stage 1's output: the dominant stage pole, aimed near 4 fc; the TIA loop
* then has 75 to 79 degrees at the four corners
xmc1 vss o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback resistor: triode NMOS, 500 kohm at zero bias with 0.28 V of overdrive at tt, from a
* VGS sweep of this device (vth 0.45 V); L 13 keeps its channel near 50 fF
* Its body is tied to the output side, the lower terminal under light, as in an isolated p-well.
xmrf vrf vfb pd vrf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads; they go when the core is drawn and extracted
cw1 o1 vss 3f
cw2 o2 vss 3f
cwrf vrf vss 2f

* ambient sink: long low-threshold device, gm about 3 uS at 0.5 uA (a slow canceller), and a
* gate below 0.65 V at ff_hot, inside the integrator's output range
xmsink pd vdc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* one gain-3 stage: ratioed in unit devices, since the models' width bins move the threshold
.subckt tia_stage out in rail vcs vss
* input device: 4 x W 0.42 at 4 uA, gm/ID 12.9 at L 1, 2.36 uA/um, gm/gds 77 (tt)
xmn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn4 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* diode: 4 units at 1 uA, gm/ID 15 at L 1, 0.137 uA/um, gm/gds 56 (tt): 15 uS against 51 uS, gain 3
xmd1 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt: 12 units at 3 uA, three times the gate generator's four, at the diode's density
* (gm/ID 15 and Vdsat near 0.1 V at tt)
xms1 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms9 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms10 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms11 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms12 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
