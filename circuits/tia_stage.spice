* honpixelreceiver TIA stage, shared by the TIA and the bias replica

* one gain-3 stage in unit devices, since the models' width bins move the threshold
* The diode carries half the stage current at a moderate gm/ID, so a current error moves
* its current by twice its share and its gm by less, where a quarter share in weak
* inversion moved both by four times.
.subckt tia_stage out in rail vcs vss

* input
xmn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; 4 units at 4 uA, 0.8 uA/um, gm/ID 17.8, gm/gds 77
xmn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmn3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmn4 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* diode
xmd1 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08 ; 2 units at 2 uA, 0.57 uA/um, gm/ID 10.8, gain about 2 x 17.8 / 10.8 less the gds
xmd2 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* shunt
xms1 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 units at 2 uA, 0.33 uA/um, vdsat 0.21 V under the diode's 0.33 V at ff_hot
xms2 out vcs rail rail sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
