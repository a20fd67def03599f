honpixelreceiver overload after a stream: a 1,500-bit 1 uA stream, 20 us of dark, then the reception packet
.param isig=1u iamb=0

.include circuits/pixel.spice
.include tests/cases/stream_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, signal chips with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
gsig 0 pd chips 0 {isig}

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* The stream runs from 2 us to 602 us and the packet from 622 us. Only the gap and the
* packet are written, which keeps the waveform files small.
.control
save v(rxd) v(vdd) v(xdut.vdc)
save v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
tran 1n 656u 600u 2n
meas tran vout_gap_v avg v(xdut.vout) from=604u to=620u
meas tran vdc_stream_end_v find v(xdut.vdc) at=602u
meas tran vdc_packet_v find v(xdut.vdc) at=622u
set wr_singlescale
set wr_vecnames
wrdata rxd.txt v(rxd) v(vdd)
wrdata tia.txt v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
.endc
.end
