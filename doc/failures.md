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

The first post amplifier had a W 1.5 / L 3.5 pseudo-differential pair with W 4 / L 1 shunts. One mismatch sample showed a 45 mV step between the first-stage outputs, about 15 mV at the TIA output, and the comparator never switched. A 30-seed Monte Carlo of single devices gave 2.8 mV of VGS spread for the pair device and 5.8 mV for the shunt, and the shunt's current spread, referred through the pair's gm, was the largest term. The pair is now W 3 / L 7, the diodes W 4 / L 2 and the shunts W 4 / L 8. The trip bench still reads 3.5 mV (1 sigma, 20 samples) at the TIA output against 0.8 mV in the budget, and one sample of the mismatch row gives 1 bit error. The row is listed in signoff/pending.

## Post amplifier gain

The trip bench read a gain of 8 to 9 against 16. At `vstar` the L 7 pair runs at gm/ID 10, not 18, because its threshold is lower than at L 1, and the second stage's shunts were short of saturation at 0.5 V, so its diodes carried a third more than planned. The first stage's shunts now take 0.85 of a copy of the pair's own current, and the second stage's shunts run at the density of their bias diode. The gain is now 12 to 23 over 20 mismatch samples.

## Comparator without hysteresis

With the cross-coupled pair at 0.8 of the diode width there was no hysteresis. The pair is now 1.3 times the diode width, which gives 1.6 mV of full width at the TIA output without mismatch.

## Poly resistor overflow during gmin stepping

One mismatch sample of the reception bench stopped with "out of range for ^" in the body of a res_xhigh_po. The resistor's voltage coefficient is a power of the voltage across it, and gmin stepping passed through voltages large enough to overflow it. The bias and post amplifier now set their resistor nodes near their working values with .nodeset.

## Input noise from the shunt gates

The noise bench read 4.55 nA at tt against 4 nA. About 64% of the noise power came from the shunt gates of stages 1 and 2: the gate generator's diodes, the ics sink and the reference mirror reach each shunt multiplied by its 6 : 1 ratio. Each shunt gate is now fed through 2 Mohm of res_xhigh_po with 1 pF of MIM to its own rail, a corner near 80 kHz, so the gate still follows the rail. The bench now reads 2.9 nA. Note that ngspice's res_xhigh_po makes no noise in .noise, so the filter resistor's own noise is not counted. It is filtered by the same capacitor.

## Rail servo margin and start-up

The rail servo had 50.3 degrees at tt and 49.9 at ss_cold, and the rails took 14 us to settle after power-up. The second pole was vtia itself, about 40 uS of stage load on 20 pF (near 300 kHz), and in weak inversion the OTA can move the pass gates only about n UT per radian of crossover, so the 0.6 V swing at start-up took about 17 radians. A 510 kohm res_xhigh_po in series with the 3.4 pF compensation capacitor puts a zero on the vtia pole and leaves the gates free to slew. The margin is now 88 to 93 degrees at the four corners and the rails settle within 7 us.

## vfb start-up

vfb rose at 0.065 V/us because the replica OTA's 0.1 uA tail had to charge 2 pF. The tail is now 1 uA and the mirror W 4 / L 8, so vfb settles within 5 us and can still reach vdd - 0.15 V at ss_cold.

## vdc creeping at zero ambient

At zero ambient the canceller balanced on the stages' own few-millivolt offset, so the sink's gate crept towards 0.41 V for hundreds of microseconds after power-up, and its final value depended on the mismatch draw. The integrator's pair is now unequal (the vstar side twice as wide), so it aims `vout` at vstar - 25 mV. At zero ambient the sink then stays off and vdc stays near its low rail, and with ambient the sink still cancels all but the 25 mV. The start-up bench counts a vdc below 0.2 V, with its final value also below 0.2 V, as settled, since the sink then carries under 0.2 nA at every corner.

## vtia3 droop in overload

At 1 uA peak `vtia3` falls by 0.2 to 0.3 V and stays low through the burst, because its pass device only supplies stage 3's quiescent current. In dark chips stage 3's diode is then nearly off, so `vout` rises slowly. At ss_hot the rxd pulses are 24% off width against 20% (overload_distortion), while tt reads 16%.

Attempt 1 (not kept): `vtia3` was regulated to `vtia` by its own error amplifier (4 uA tail, gain about 5) and a nine-unit pass device. The new loop had 84 to 91 degrees of margin and held `vtia3` within 5 mV of `vtia`, and the droop fell to about 0.1 V. But `vout` now rang in light chips, so the distortion moved to 26% at tt and 27% at ss_cold (18% at ss_hot, 19% at ff_hot), and power rose by 8 uW. The regulator's 2 MHz crossover lies on top of the TIA's, which is the likely cause. The row stays in signoff/pending.

## TIA oscillation in mismatch samples

The mismatch row fails in 11 of 40 runs at tt, with up to 63 bit errors. In sample 8 at zero ambient `vout` swings from 0.2 to 0.9 V at about 5 MHz whatever the chips are, and the same growing oscillation shows in sample 16 with the regulator of attempt 1, which cut the failing runs only to 7. The likely cause is that each stage's diode carries 1 uA, the difference between its 4 uA input device and its 3 uA shunt, so a few percent of mismatch in either moves the diode current, the stage gain and the stage poles by tens of percent, more than the 76 degrees of margin at tt covers. This has not been confirmed by a loop run on a mismatch sample. The row stays in signoff/pending.
