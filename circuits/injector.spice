* honpixelreceiver test current injector

.subckt injector vdd vss pd test_en test_data injector_gate

* enable gate
xmg1 onb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND of test_en and test_data, minimum size
xmg2 onb test_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3 onb test_en mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg4 mid test_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg5 on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, minimum size
xmg6 on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current source
xmsrc src injector_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 100 nA, same size as the reference diode in bias

* steering pair
* The dump switch holds src near its on-state level while the injector is off, so each edge
* at pd is clean.
xmsw pd onb src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; to pd while on
xmdump vss on src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; to vss while off
.ends
