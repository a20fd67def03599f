honpixelreceiver model compression: vout against a DC input with the canceller's gate held
.include {header}
.include {netlist}
.include {root}/circuits/pixel.spice
.param iamb={ambient}

* closed pixel, for the canceller's gate at this ambient
vdd vdd 0 {{vdd}}
iref vdd ibias 1u
cpd pd 0 2p
iamb 0 pd {{iamb}}
xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* swept copy with its sink gate held at that value
* A DC sweep through the closed pixel would read flat, because the canceller sinks any
* DC input within its range.
vddo vddo 0 {{vdd}}
irefo vddo ibiaso 1u
cpdo pdo 0 2p
iambo 0 pdo {{iamb}}
isigo 0 pdo dc 0
edc vdco 0 xdut.vdc 0 1
xopen vddo 0 ibiaso pdo 0 0 rxdo vouto vouto servoo servoo vfbo vfbo vdcx vdco vtia3o pixel_open
crxdo rxdo 0 5f

.control
set num_threads=1
optran 1 1 1 100n 2m 0
dc isigo {low} {high} {increment}
let vout = v(vouto)
set wr_singlescale
set wr_vecnames
wrdata compression.txt vout
.endc
.end
