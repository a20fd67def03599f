honpixelreceiver overload after a stream: a 1,500-bit 1 uA stream, a dark gap, then the reception packet
.param isig=1u iamb=0 gap=20u

.include circuits/pixel.spice
.include tests/cases/stream_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, the stream's and the packet's chips with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
gstream 0 pd stream 0 {isig}
gpacket 0 pd packet 0 {isig}

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* integration
* Gear with reltol 1e-4 and 1 ns steps: in runs outside CI before the trim sinks went to W 1.5,
* 0.5 ns steps moved the packet's distortion by under 0.01 points, and the default trapezoidal
* rule at reltol 1e-3 with 2 ns steps read it about 0.6 points low.
.options method=gear reltol=1e-4

* The stream runs from 2 us to 602 us and the packet from 602 us plus the gap, for gaps up to
* 42 us. Only what follows 600 us is written, which keeps the waveform files small.
.meas tran vdc_packet_v find v(xdut.vdc) at={602u+gap}
.control
save v(rxd) v(vdd) v(xdut.vdc)
save v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
tran 1n 677u 600u 1n
meas tran vout_gap_v avg v(xdut.vout) from=604u to=620u
meas tran vdc_stream_end_v find v(xdut.vdc) at=602u
set wr_singlescale
set wr_vecnames
wrdata rxd.txt v(rxd) v(vdd)
wrdata tia.txt v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
.endc
.end
