* honpixelreceiver transimpedance amplifier, three gain-3 stages with triode NMOS feedback
* Sizing figures are from the gm/ID tables at tt unless a corner is named.

.include tia_stage.spice

.subckt tia vtia vtia3 vss pd vout vfb vdc ics vcs vrf vclamp vdd

* shunt gate generator
* Its gate returns through the filter in the bias block as vcs.
xmcs1 ics ics vtia vtia sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1 uA, the shunts' density, mirrored 1 : 2 into each stage copy

* stages, the third on its own rail
* Stage 1 is two stages in parallel. Its voltage noise across the 2 pF at pd sets the
* noise that rises as f squared, and twice the current halves its power for 7 uW.
* Stage 3's shunt gate is made against vtia, not vtia3. When a light burst drags vtia3
* down, its shunt gives up current to the diode, so the diode never starves, stage 3's gain
* stays near 3 in the next dark chip and the burst draws less from the reservoir.
xs1 o1 pd vtia vcs vss tia_stage
xs1b o1 pd vtia vcs vss tia_stage ; repeated, not m=2, so each copy draws its own mismatch
xs2 o2 o1 vtia vcs vss tia_stage
xs3 vout o2 vtia3 vcs vss tia_stage

* stage 1 pole
* It widens the closed-loop bandwidth up to the step overshoot of a maximally flat pole
* pair (4.3%) at ff_hot, the fastest corner, where every other corner stays flatter.
xmc1 vss o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2 of gate, with the drawn core's wiring about the largest that keeps ff_hot's step within 4.3%

* feedback resistor
* Its body is tied to the output side, the lower terminal under light, as in an isolated p-well.
xmrf vrf vfb pd vrf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 500 kohm at zero bias (tt), about 0.2 V of overdrive, short enough that vfb keeps its room with low resistors when hot

* swing clamp
* Once the canceller has taken up a long stream's mean, every dark chip draws current out of
* pd, and Rf, whose gate-source voltage is then set from pd's side, saturates near 0.1 uA at
* ss_cold and opens the loop. The clamp takes that current once vout is about 0.2 V above pd.
* Its gate comes from a replica on vtia, and its own well on vdd keeps it off at zero bias:
* 0.02 uS at ss_cold and 0.03 uS at ff_hot, against Rf's 2 to 3 uS.
xmclamp pd vclamp vrf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 uA at 0.23 V above pd at ss_cold, where L 1 left vclamp under the sink's room

* ambient sink
xmsink pd vdc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; takes 0.5 uA with its gate under the integrator's 0.69 V limit at fs, 1.62 V and 125 C
.ends
