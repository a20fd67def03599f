* honpixelreceiver pixel: the five blocks joined
* pixel_open brings out both halves of each loop that a stability bench breaks.

.subckt pixel_open vdd vss ibias pd test_en test_data rxd vout vrf servo vpass vfb vfbcopy vdc vdcgate vtia3
xbias vdd vss ibias vout vtia vtia3 vstar vfb vdc ics vcs post_tail_gate post_shunt_gate comparator_tail_gate injector_gate servo vpass vfbcopy vclamp bias
xtia vtia vtia3 vss pd vout vfb vdcgate ics vcs vrf vclamp vdd tia
xpost vdd vss vout vstar outp outn post_tail_gate post_shunt_gate rxd postamp
xcmp vdd vss outp outn rxd comparator_tail_gate comparator
xinj vdd vss pd test_en test_data injector_gate injector

* estimated wire loads between the blocks
cwpd pd vss 10f
cwout vout vss 15f
cwfb vfb vss 10f
cwdc vdcgate vss 10f
cwcs ics vss 5f
cwcsf vcs vss 5f
cwclamp vclamp vss 5f
cwstar vstar vss 10f
cwrxd rxd vss 5f

* operating point start
* An iteration that takes the feedback end far above pd turns the swing clamp on hard, so
* vrf starts near its level, as the bias block starts vout. Where a bench breaks the loop
* between them, the clamp sees vrf.
.nodeset v(vrf)=0.55
.ends

.subckt pixel vdd vss ibias pd test_en test_data rxd
xcore vdd vss ibias pd test_en test_data rxd vout vout servo servo vfb vfb vdc vdc vtia3 pixel_open
.ends
