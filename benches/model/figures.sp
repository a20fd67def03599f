honpixelreceiver model figures: operating point, transfers, admittance at pd, .noise reference
* Filled in by python3 -m honpixelreceiver.model: the corner's header, the cells and the
* lines that print each device's operating point.
.include {header}
.include {netlist}
.include {root}/circuits/pixel.spice
.param iamb={ambient}

* closed pixel: operating point, transfers and the .noise reference
vdd vdd 0 {{vdd}}
iref vdd ibias 1u
cpd pd 0 2p
iamb 0 pd {{iamb}}
isig 0 pd dc 0 ac 1
xdut vdd 0 ibias pd 0 0 rxd pixel
crxd rxd 0 5f

* offset loop held
* Under the free loop the operating point leaves the comparator balanced, and a small-signal
* analysis through that balance sees gains that no decided comparator has. The trim is
* held 5 mV above the value that it settles to, which decides the comparator while leaving
* the post amplifier's gain, which the model reads, as it is at the balance.
rhold xdut.xcore.xpost.trim trim_hold 1e15
ehold trim_base 0 xdut.xcore.post_tail_gate 0 1
vhold trim_hold trim_base dc 0

* open copy for the admittance at pd
* Its feedback end, canceller gate and pd follow the closed pixel's operating point through
* unity VCVS copies, so only pd is driven and stage 3 runs open with nothing to move.
vddo vddo 0 {{vdd}}
irefo vddo ibiaso 1u
cpdo pdo 0 2p
eopen pdx 0 pd 0 1
vprobe pdx pdo dc 0 ac 0
erf vrfo 0 xdut.vout 0 1
edc vdco 0 xdut.vdc 0 1
xopen vddo 0 ibiaso pdo 0 0 rxdo vouto vrfo servoo servoo vfbo vfbo vdcx vdco vtia3o pixel_open
crxdo rxdo 0 5f

* KLU cannot run .noise
.option sparse

.control
set num_threads=1
optran 1 1 1 100n 2m 0
op
let trim_held = v(xdut.xcore.xpost.trim) - v(xdut.xcore.post_tail_gate) + 5m
alter vhold dc = $&trim_held
alter rhold = 1
op
let balance_mv = 1e3 * (v(xdut.vout) - v(xdut.xcore.vstar))
print balance_mv
{prints}
{showmods}
set wr_singlescale
set wr_vecnames

* transimpedance, and the transfers to the comparator's input and the post amplifier's pair
ac dec 40 1k 200meg
let zre = real(v(xdut.vout))
let zim = imag(v(xdut.vout))
let dre = real(v(xdut.xcore.outp) - v(xdut.xcore.outn))
let dim = imag(v(xdut.xcore.outp) - v(xdut.xcore.outn))
let gre = real(v(xdut.xcore.xpost.vac) - v(xdut.xcore.vstar))
let gim = imag(v(xdut.xcore.xpost.vac) - v(xdut.xcore.vstar))
wrdata transfer.txt zre zim dre dim gre gim

* admittance at pd with the loop open and vrf held
alter isig acmag = 0
alter vprobe acmag = 1
ac dec 40 1k 200meg
let yre = -real(i(vprobe))
let yim = -imag(i(vprobe))
wrdata admittance.txt yre yim

* reference: the noise bench's own analysis, then the density over a wide band
alter isig acmag = 1
alter vprobe acmag = 0
noise v(xdut.vout) isig dec 40 100k 5meg
let reference_na = 1e9 * inoise_total
print reference_na
noise v(xdut.vout) isig dec 40 1k 200meg
setplot previous
let in_density = inoise_spectrum
wrdata reference.txt in_density
.endc
.end
