honpixelreceiver overload after a long stream: 3,000 bits of 1 uA (or 6,000 with more = 1.2 ms), a dark gap, then the reception packet
.param isig=1u iamb=0 gap=30u more=0

.include circuits/pixel.spice
.include tests/cases/stream_long_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, the stream's and the packet's chips with 5 ns edges
* more is 0 or 1.2 ms: the next 3,000 bits follow the first 3,000 only when it is 1.2 ms,
* and the packet comes later by more
cpd pd 0 2p
iamb 0 pd {iamb}
gstream 0 pd stream 0 {isig}
gmore 0 pd more 0 {isig}
gpacket 0 pd packet 0 {isig}

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* integration, as in the stream bench
.options method=gear reltol=1e-4

* The stream ends at 1,202 us plus more, and the packet starts a gap later, for gaps up to 42 us.
* Only the last 2 us of the stream and what follows are written, which keeps the files small.
.csparam stream_end={1202u + more}
.csparam packet_start={1202u + more + gap}
.csparam run_start={1200u + more}
.csparam run_stop={1277u + more}
.control
save v(rxd) v(vdd) v(xdut.vdc) v(xdut.xcore.xpost.trim) v(xdut.xcore.post_tail_gate)
save v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
tran 1n $&run_stop $&run_start 1n
* the offset trim against the fixed trim sink's gate, at the stream's end and at the packet's start
let trim_mv = 1000 * (v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate))
meas tran trim_stream_end_mv find trim_mv at=$&stream_end
meas tran trim_packet_mv find trim_mv at=$&packet_start
meas tran vdc_stream_end_v find v(xdut.vdc) at=$&stream_end
meas tran vdc_packet_v find v(xdut.vdc) at=$&packet_start
set wr_singlescale
set wr_vecnames
wrdata rxd.txt v(rxd) v(vdd)
wrdata tia.txt v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
.endc
.end
