honpixelreceiver reception: 16 preamble and 64 payload bits into the whole pixel
.param isig=40n iamb=0 settled=0

.include circuits/pixel.spice
.include tests/cases/rx_chips.inc

vdd vdd 0 {vdd}
iref vdd ibias 1u

* photodiode: 2 pF, ambient in the operating point, signal chips with 5 ns edges
cpd pd 0 2p
iamb 0 pd {iamb}
gsig 0 pd chips 0 {isig}

* With settled=1 the operating point and the 2 us before the first chip carry the chips' mean,
* so the canceller starts settled on it, as after a long burst.
imean 0 pd pwl(0 {settled*isig/2} 2000n {settled*isig/2} 2005n 0)

xdut vdd 0 ibias pd 0 0 rxd pixel
* next-stage load: a synchroniser flop and its wire
crxd rxd 0 5f

.control
save v(rxd) v(vdd) i(vdd)
save v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
tran 1n 36u 0 2n
meas tran ivdd avg i(vdd) from=8.4u to=34u
meas tran vsupply avg v(vdd) from=8.4u to=34u
let power_uw = -ivdd * vsupply * 1e6
print power_uw
set wr_singlescale
set wr_vecnames
wrdata rxd.txt v(rxd) v(vdd)
wrdata tia.txt v(xdut.xcore.vtia) v(xdut.vtia3) v(xdut.xcore.xtia.o1) v(xdut.xcore.xtia.o2) v(xdut.vout)
.endc
.end
