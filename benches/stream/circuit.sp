honpixelreceiver stream: a 1 uA stream of 1,500, 3,000 or 6,000 bits, a dark gap, then the reception packet
* The circuit of the stream bench. honpixelreceiver/stream.py fills in the fields in braces and
* runs it in ngspice: the stream once, a snapshot at each length's end, and from each snapshot
* the dark gap and one packet for each gap (see that module).
.include {header}
.include {netlist}
.include {root}/circuits/pixel.spice
.include {root}/tests/cases/stream_chips.inc

vdd vdd 0 {{vdd}}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, then the stream's three blocks one after
* another from 2 us, each chip 1 V into isig peak with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
gstream 0 pd stream 0 {isig}
gmore1 0 pd more1 0 {isig}
gmore2 0 pd more2 0 {isig}

* one packet for each stream length and gap: td is the stream's length beyond 1,500 bits plus the gap
{packets}

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

* integration
* Gear with reltol 1e-4 and 1 ns steps: in runs outside CI before the trim sinks went to W 1.5,
* 0.5 ns steps moved the packet's distortion by under 0.01 points, and the default trapezoidal
* rule at reltol 1e-3 with 2 ns steps read it about 0.6 points low.
.options method=gear reltol=1e-4

* Points are kept from 600 us, 2 us before the first stream length ends.
.tran 1n {stop} 600u 1n
.end
