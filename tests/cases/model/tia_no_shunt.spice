* the same TIA with its shunts left out
.subckt stage out in rail vcs vss
xmn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
xmn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
xmd1 out out rail rail sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1

.ends
.subckt tia vtia vtia3 vss pd vout vfb vdc vcs vrf vclamp
xs1 o1 pd vtia vcs vss stage
xs2 o2 o1 vtia vcs vss stage
xs3 vout o2 vtia3 vcs vss stage
xmc1 vss o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2
xmrf vrf vfb pd vrf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9
xmsink pd vdc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
xmclamp pd vclamp vrf vtia sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends
