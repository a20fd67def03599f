honpixelreceiver overload after a stream: a 1 uA stream of 1,500 bits (600 us) and more, a dark gap, then the reception packet
.param isig=1u iamb=0 gap=20u more=0

.include circuits/pixel.spice
.include tests/cases/stream_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, the stream's and the packet's chips with 5 ns edges
* more is the stream's length beyond 600 us, 0, 600 us or 1.8 ms: the include's later blocks
* are sent only when more reaches them, and the packet comes later by more
cpd pd 0 2p
iamb 0 pd {iamb}
gstream 0 pd stream 0 {isig}
gmore1 0 pd more1 0 {isig}
gmore2 0 pd more2 0 {isig}
gpacket 0 pd packet 0 {isig}

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* integration
* Gear with reltol 1e-4 and 1 ns steps: in runs outside CI before the trim sinks went to W 1.5,
* 0.5 ns steps moved the packet's distortion by under 0.01 points, and the default trapezoidal
* rule at reltol 1e-3 with 2 ns steps read it about 0.6 points low.
.options method=gear reltol=1e-4

* The stream runs from 2 us to 602 us plus more, and the packet starts a gap later, for gaps up
* to 42 us. Only the last 2 us of the stream and what follows are written, which keeps the
* waveform files small.
.csparam stream_end={602u + more}
.csparam packet_start={602u + more + gap}
.csparam gap_from={604u + more}
.csparam gap_to={620u + more}
.csparam run_start={600u + more}
.csparam run_stop={677u + more}
.control
save v(rxd) v(vdd) v(xdut.vdc) v(xdut.xcore.xpost.trim) v(xdut.xcore.post_tail_gate)
save v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
tran 1n $&run_stop $&run_start 1n
meas tran vout_gap_v avg v(xdut.vout) from=$&gap_from to=$&gap_to
* the canceller and the offset trim, against the fixed trim sink's gate, at the stream's end and
* at the packet's start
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
