* the same TIA as extracted from shared fingers: some drains and sources come out swapped
.subckt tia vtia vtia3 vss pd vout vfb vdc vcs vrf vclamp
x1 o1 pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
x2 vss pd o1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
x3 o1 o1 vtia vtia sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1
x4 vtia vcs o1 vtia sky130_fd_pr__pfet_01v8_lvt w=3 l=2
x5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
x6 o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
x7 o2 o2 vtia vtia sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1
x8 o2 vcs vtia vtia sky130_fd_pr__pfet_01v8_lvt w=3 l=2
x9 vss o2 vout vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
x10 vtia3 vout vout vtia3 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1
x11 vout vcs vtia3 vtia3 sky130_fd_pr__pfet_01v8_lvt w=3 l=2
x12 vss o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
x13 vrf vfb pd vrf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9
x14 vss vdc pd vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
x15 vrf vclamp pd vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends
