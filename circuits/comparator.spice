* honpixelreceiver comparator

.subckt comparator vdd vss inp inn rxd comparator_tail_gate

* input pair
xm1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.25 uA/um, between gm/ID 23 at 0.185 uA/um and 22 at 0.36 uA/um for L 0.5 (tt)
xm2 y inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail comparator_tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, two copies of the 0.5 uA bias diode

* hysteresis loads
* The window is kept at a tenth to a fifth of the noise at the decision, so it costs under
* 0.1 sigma of margin. At ff_hot the loads sit under 4 UT and the latch hardly forms.
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; 1.3 times the diode width, a static window of 0.2 to 0.35 mV at the TIA output (tt, ss), 0.04 mV at ff_hot
xm6 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18

* single-ended output stage
xm7 z x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half a copy of the x diode, 0.6 uA into z is ample for the inverter
xm8 w y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half a copy of the y diode
xm9 w w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 z w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1 : 1 mirror of the y side

* output inverters
xmi1p zb z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1n zb z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p rxd zb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rxd driver
xmi2n rxd zb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
