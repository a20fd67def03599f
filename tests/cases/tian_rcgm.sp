hand-written check of the loop benches' Tian formula and margin search on an RC-gm loop
* g1 senses n and sinks gm*v(n) from a. With za = ra || ca and zn = rn || cn its return
* ratio is gm*za*zn/(za + rf + zn): 33.3 at DC, unity at 10.919 MHz with 24.31 degrees of
* margin (worked in numpy on 2e6 points). The probe sits between a and the resistor's end
* b, so neither injection alone gives it. Run with ngspice -b in a scratch folder;
* check_failures must be 0, and honpixelreceiver.loop must read the margin from loop.txt.

.param gm=1m ra=100k ca=1p rf=100k rn=100k cn=2p
.csparam gm={gm} ra={ra} ca={ca} rf={rf} rn={rn} cn={cn}

g1 a 0 n 0 {gm}
r1 a 0 {ra}
c1 a 0 {ca}
vprobe a b dc 0 ac 1
iprobe 0 b dc 0 ac 0
r2 b n {rf}
r3 n 0 {rn}
c3 n 0 {cn}

.control
* run 1: voltage injection
ac dec 50 1k 10g
let va = v(a)
let vb = v(b)
set vplot = $curplot

* run 2: current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 10g
let ib = i(vprobe)

let tv = -{$vplot}.va / {$vplot}.vb
let ti = -ib / (ib + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)

* known return ratio
let s = j(2 * pi * real(frequency))
let za = ra / (1 + s * ra * ca)
let zn = rn / (1 + s * rn * cn)
let texact = gm * za * zn / (za + rf + zn)
let tian_error_max = vecmax(mag(tloop / texact - 1))
let voltage_error_max = vecmax(mag(tv / texact - 1))

* the same files that the loop benches leave for their post
let tre = real(tloop)
let tim = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tre tim
echo "balance_mv 0" > balance.txt

let check_failures = 0
if tian_error_max > 1e-6
  let check_failures = check_failures + 1
end

print tian_error_max voltage_error_max check_failures
.endc
.end
