# Design failures

Each note gives what failed, why, and what changed. Figures are from schematic runs at tt unless a corner is named.

## Device lengths beyond the model bins

The first bias netlist stopped with "could not find a valid modelname". The long current sources had been drawn at L 21 and L 42 um, and the sky130 models end at L 20 um. The 42 nA sources now use L 20, and the 21 nA canceller tail is two L 20 devices in series.

## Canceller integrator offset

With an NMOS input pair and a PMOS mirror, the integrator balanced only with its output near 1.45 V, while the sink's gate sits between 0.3 and 0.9 V. The mirror's drain voltages differed by about 0.8 V, which gave 17 mV of systematic offset, so the sink drew 50 nA at zero ambient and held `pd` 28 mV below `vout`. The integrator now has a PMOS pair and an NMOS mirror, whose balanced output lies in the sink's gate range. The sink now draws about 17 nA at zero ambient.

## Replica resistor value

Rf came out at 564 kohm against 500 kohm. The res_xhigh_po of L 87 um measured 604 kohm at 42 nA, because its heads add to the body. It is now L 73 um.

## Mirror ratios across the models' width bins

At ss_cold the TIA edges took 400 to 900 ns, and rxd pulses ran from 55 to 500 ns. Each stage's gain had fallen to 2.2 because its diodes carried 1.44 uA in place of 1 uA. Two mirrors were short. The W 24 shunt gave 4.5 times the current of its W 4 gate generator, not 6 times, because the models put W 24 in a width bin whose threshold is 30 mV higher. The W 1 sinks gave 0.41 uA, not 0.5 uA, from the W 2 master. Every ratioed mirror is now built from repeated unit devices. The TIA uses PMOS of W 2 / L 1 and NMOS of W 0.42 / L 1, and the bias mirrors use W 1 / L 4. At ss_cold the reception bench's width distortion at 40 nA fell from 53% to 18%.

## Replica loop offset

At ss_cold the replica OTA held the copy at 28 mV against the resistor's 20 mV, so Rf came out 40% high. The mirror's two drains sat 0.4 V apart, and at -40 C the drain-induced shift of its W 1 / L 2 devices was worth about 8 mV at the input. The OTA pair's own spread (W 1 / L 1) was about 9 mV. A 20 mV drop cannot tolerate either. The copy and resistor now carry 100 nA (a 50 mV drop), the OTA pairs are W 4 / L 4, and the mirrors are L 8. The copy still sees its drop on one side of `vstar`, so its large-signal resistance reads about 9% above Rf's small-signal value at zero bias, and the reference resistor is drawn at 545 kohm to allow for it.

## Post amplifier offset

The first post amplifier had a W 1.5 / L 3.5 pseudo-differential pair with W 4 / L 1 shunts. One mismatch sample showed a 45 mV step between the first-stage outputs, about 15 mV at the TIA output, and the comparator never switched. A 30-seed Monte Carlo of single devices gave 2.8 mV of VGS spread for the pair device and 5.8 mV for the shunt, and the shunt's current spread, referred through the pair's gm, was the largest term. The pair is now W 3 / L 7, the diodes W 4 / L 2 and the shunts W 4 / L 8. The trip bench now reads 6.8 mV at 3 sigma over 20 samples at the TIA output, against 0.8 mV (1 sigma) in the budget and the stretch row's 3 mV, which stays listed. The reception bench passes every mismatch sample, because the signal at 40 nA is 10 mV peak at the TIA output.

## Post amplifier gain

The trip bench read a gain of 8 to 9 against 16. At `vstar` the L 7 pair runs at gm/ID 10, not 18, because its threshold is lower than at L 1, and the second stage's shunts were short of saturation at 0.5 V, so its diodes carried a third more than planned. The first stage's shunts now take 0.85 of a copy of the pair's own current, and the second stage's shunts run at the density of their bias diode. The gain is now 12 to 23 over 20 mismatch samples.

## Comparator without hysteresis

With the cross-coupled pair at 0.8 of the diode width there was no hysteresis. The pair is now 1.3 times the diode width, which gives 1.6 mV of full width at the TIA output without mismatch.

## Poly resistor overflow during gmin stepping

One mismatch sample of the reception bench stopped with "out of range for ^" in the body of a res_xhigh_po. The resistor's voltage coefficient is a power of the voltage across it, and gmin stepping passed through voltages large enough to overflow it. The bias and post amplifier now set their resistor nodes near their working values with .nodeset.

## Input noise from the shunt gates

The noise bench read 4.55 nA at tt against 4 nA. About 64% of the noise power came from the shunt gates of stages 1 and 2: the gate generator's diodes, the ics sink and the reference mirror reach each shunt multiplied by its 6 : 1 ratio. Each shunt gate is now fed through 2 Mohm of res_xhigh_po with 1 pF of MIM to its own rail, a corner near 80 kHz, so the gate still follows the rail. The bench now reads 2.9 nA. Note that ngspice's res_xhigh_po makes no noise in .noise, so the filter resistor's own noise is not counted. It is filtered by the same capacitor.

## Rail servo margin and start-up

The rail servo had 50.3 degrees at tt and 49.9 at ss_cold, and the rails took 14 us to settle after power-up. The second pole was vtia itself, about 40 uS of stage load on 20 pF (near 300 kHz), and in weak inversion the OTA can move the pass gates only about n UT per radian of crossover, so the 0.6 V swing at start-up took about 17 radians. A 510 kohm res_xhigh_po in series with the 3.4 pF compensation capacitor puts a zero on the vtia pole and leaves the gates free to slew. The margin rose to 88 to 93 degrees at the four corners and the rails settled within 7 us (before the replica was enlarged, see below).

## vfb start-up

vfb rose at 0.065 V/us because the replica OTA's 0.1 uA tail had to charge 2 pF. The tail is now 1 uA and the mirror W 4 / L 8, so vfb settles within 5 us and can still reach vdd - 0.15 V at ss_cold.

## vdc creeping at zero ambient

At zero ambient the canceller balanced on the stages' own few-millivolt offset, so the sink's gate crept towards 0.41 V for hundreds of microseconds after power-up, and its final value depended on the mismatch draw. The integrator's pair is now unequal (the vstar side 1.5 times as wide, three W 2 units against two), so it aims `vout` at vstar - 14 mV (n UT ln 1.5). At zero ambient the sink then stays off and vdc stays near its low rail, and with ambient the sink still cancels all but the 14 mV. The start-up bench counts a vdc below 0.2 V, with its final value also below 0.2 V, as settled, since the sink then carries under 0.2 nA at every corner.

## vtia3 droop in overload

At 1 uA peak `vtia3` fell by 0.2 to 0.3 V and stayed low through the burst, because its pass device only supplies stage 3's quiescent current. In dark chips stage 3's diode was then nearly off, so `vout` rose slowly, and at ss_hot the rxd pulses were 24% off width against 20%.

Attempt 1 (not kept): `vtia3` was regulated to `vtia` by its own error amplifier (4 uA tail, gain about 5) and a nine-unit pass device. The new loop had 84 to 91 degrees of margin and held `vtia3` within 5 mV of `vtia`, and the droop fell to about 0.1 V. But `vout` now rang in light chips, so the distortion moved to 26% at tt and 27% at ss_cold, and power rose by 8 uW. The regulator's 2 MHz crossover lies on top of the TIA's, which is the likely cause.

Attempt 2 (kept): `vtia3` is tied to `vtia` through 60 kohm of res_xhigh_po. With the 12 pF reservoir that is a 0.7 us time constant, so at the chip rate `vtia3` still behaves as a current source, but the slow sag between the rails is pulled back in every dark run. At ss_hot and 1 uA `vtia3` now swings between 0.70 and 0.88 V against 0.97 V at rest, and the width distortion came to at most 19.0% over the four corners. Once estimated wire loads were added to the schematics (3 fF on each stage output, 10 to 15 fF on the nets between blocks) it read 21.0% at ss_hot.

Attempt 3 (not kept): a 40 kohm tie (0.5 us) gave 20.0 to 21.0% at ss_hot but 22.1% at tt and 22.8% at ss_cold, because the rails then share more of stage 3's chip-rate current.

The droop is smaller but not gone, the row misses by 1% at ss_hot, and the TIA loop has not been run at the drooped bias. The row stays in signoff/pending.

## TIA oscillation in mismatch samples

The mismatch row failed in 11 of 40 runs at tt, with up to 63 bit errors, and in the failing samples `vout` swung from 0.2 to 0.9 V at about 5 MHz whatever the chips were. A loop run on the mismatch seeds showed the TIA's low-frequency loop gain spread from 43 to 68 dB and its margin down to 22 degrees. In the bad seeds all three stage diodes carried 0.2 to 0.5 uA instead of 1 uA, with `vtia` 80 to 100 mV low. The rail servo had set `vtia` from a quarter-scale replica whose input device and reference diode were single W 0.42 devices, and each stage's diode carries only the quarter of its current that the shunt leaves, so a 14 mV threshold spread between those two devices moved every diode current by half. The replica and the reference are now full stages in the same unit devices as the TIA, and the shunt gate generators are four units at 1 uA instead of two at 0.5 uA. Over the same seeds the margin now stays between 62 and 81 degrees, and the mismatch row passes in all 40 runs. This costs about 13 uW at tt (66 uW in all).

The servo OTA's tail was raised to 0.5 uA on the way, which sped start-up but raised the noise at ss_hot to 4.35 nA through the servo's wider bandwidth, so it is back at 0.2 uA. The larger replica slowed start-up to 11.7 us at ss_cold, mostly in `vtia3`'s overshoot, and the 60 kohm tie of the previous section brings it back to 9.5 us.
