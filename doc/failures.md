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

The droop was smaller but not gone, and the row missed by 1% at ss_hot. The row was met once the post amplifier stopped starving in overload and stage 3's shunt gate moved to vtia (see the two notes on overload below). It now reads 19.0% at ss_cold, the worst corner.

## TIA oscillation in mismatch samples

The mismatch row failed in 11 of 40 runs at tt, with up to 63 bit errors, and in the failing samples `vout` swung from 0.2 to 0.9 V at about 5 MHz whatever the chips were. A loop run on the mismatch seeds showed the TIA's low-frequency loop gain spread from 43 to 68 dB and its margin down to 22 degrees. In the bad seeds all three stage diodes carried 0.2 to 0.5 uA instead of 1 uA, with `vtia` 80 to 100 mV low. The rail servo had set `vtia` from a quarter-scale replica whose input device and reference diode were single W 0.42 devices, and each stage's diode carries only the quarter of its current that the shunt leaves, so a 14 mV threshold spread between those two devices moved every diode current by half. The replica and the reference are now full stages in the same unit devices as the TIA, and the shunt gate generators are four units at 1 uA instead of two at 0.5 uA. Over the same seeds the margin now stays between 62 and 81 degrees, and the mismatch row passes in all 40 runs. This costs about 13 uW at tt (66 uW in all).

The servo OTA's tail was raised to 0.5 uA on the way, which sped start-up but raised the noise at ss_hot to 4.35 nA through the servo's wider bandwidth, so it is back at 0.2 uA. The larger replica slowed start-up to 11.7 us at ss_cold, mostly in `vtia3`'s overshoot, and the 60 kohm tie of the previous section brings it back to 9.5 us.

## Diode current spread after the replica fix

A mismatch run of 90 further seeds at tt still found 4 in which the whole pixel failed at 40 nA, one of them oscillating at about 5 MHz. Each stage's diode carried a quarter of the stage current in weak inversion, so any current error landed four times over on the diode, and the diode's gm, which sets the stage gain and pole, followed it one to one. The stages were redesigned around a larger diode share:

- the diode carries half the stage current at gm/ID about 11 (two pfet_01v8_lvt units of W 1.75 L 1), and the input runs at 0.8 uA/um with gm/ID about 18 (four nfet_01v8_lvt units of W 1.25 L 1, 5 um2 against 1.7), so a current error moves the diode by twice its share and its gm by less;
- the replica in bias is an instance of `tia_stage` itself, so it matches by construction;
- the shunt currents come from a stage input unit with its gate at vstar, so the shunts take a fixed share of whatever current the replica sets.

The shunt gate generators and shunts moved to W 3 L 2 for matching. An attempt with strong-inversion sinks fed from pbias (L 16) instead of the vstar copies was not kept. It cut the shunt spread from 10% to 6% but left the diode spread at 18%, because most of the diode error comes through vtia from the replica's own current. Over 100 mismatch samples at tt (an operating-point deck outside CI) the diode current spreads by 15% (one sigma) against 17% in the first cut of this rework with the full reference, each stage's gain by 8%, and the loop margin stays at 53.3 deg or more at tt and 56.1 deg or more at ss_hot (the row pm_tia_mismatch, in the sign-off run of 2026-12-23 on the schematic). The crossover at tt is 3.9 MHz against 2.2 MHz before.

One seed first gave a false operating point (vtia at -9.8 V), the res_xhigh_po overflow of an earlier note, because the nodesets still held the old levels. The nodesets in bias and tia now hold the new ones, and no seed of the 100 shows it.

## Post amplifier current after vstar moved

The new input density puts vstar 65 mV lower (0.545 V at tt). The post amplifier's first pair is biased at vstar, so its current fell from 1.8 to 0.83 uA a side, and rxd's rising edges at 1 uA came 140 ns late against 90 ns before (width distortion 56% at tt). The pair is now W 6 L 7 and its shunt-gate copy W 5.1 L 7, back at about 1.85 uA a side.

## Post amplifier starving in overload

At 1 uA the compressed light level of vout sits about 345 mV below vstar, so vout's 2 us average sits about 170 mV below it. The first pair's two gates were vout and that average, and with no tail both sides starved in every light chip. Its drains both rose towards vdd, the second stage saw almost no difference (50 mV at its outputs against 580 mV in dark chips), and rxd's rising edges came 85 to 165 ns late. The width distortion read 24 to 42% at tt and ss_hot, depending on the pair's size. The MIM capacitor now couples vout to the first gate and the 2 Mohm res_xhigh_po returns that gate to vstar, with the other gate at vstar. The capacitor holds vout's average, so the pair compares the same difference as before, but both gates now sit at vstar in any overload. The width distortion at 1 uA now reads 6 to 19% over the four corners, and at 40 nA 4 to 7%.

## TIA loop at the bias that a burst leaves

The bench droop holds vtia3 at its lowest level in a 1 uA burst and runs the TIA loop there. It read 7.6 to 44.6 deg against 50, and the first dark chip after a 400 ns light run was 19 to 53% off width. vtia3 sagged 140 to 230 mV, stage 3's diode starved and its gain rose.

Attempt 1 (not kept): the stage 3 shunt-gate filter returned to vss instead of vtia3, so that the shunt would give up current while the rail sags. The sag builds over several chips, longer than the filter's 2 us, so the margin moved by 1 to 2 deg only.

Attempt 2 (kept): stage 3's shunt gate is made against vtia, which does not sag, by the same generator and filter as stages 1 and 2. When vtia3 drops, stage 3's shunt gives its current to the diode, so the diode cannot starve and stage 3's gain stays near 3. The margin at the drooped bias is now 57 to 79 deg and the first dark chip 1 to 12% off width (rows pm_tia_droop and first_dark_pwd). The vtia3 generator, its filter and the ics3 port are gone, which saves 1 uA. vtia3 itself still sags 120 to 200 mV in a 1 uA burst.

## TIA margin at ff_hot after the coupling capacitor

With the post amplifier's pair behind the coupling capacitor, vout carries about 150 fF more, and the TIA margin fell to 49.8 deg at ff_hot. The stage 1 MOS capacitor went from W 4 L 4 to W 2 L 2, and the diode units from W 1.5 to W 1.75, which brings the crossover from 4.5 to 3.8 MHz at tt. The margin is now 62 to 73 deg at the four corners.

## Start-up at ss_cold

The new stages took start-up at ss_cold to 10.7 us against 10, mostly vtia3 settling after the servo let the rails rise 2.5 us after vdd. The servo OTA's tail is now 0.4 uA, and start-up reads 8.1 us at ss_cold. This widens the servo's bandwidth, and its pair and the pass-gate zero resistor now make about a third of the input noise power at tt (see Input noise by device). The noise still reads 2.45 to 2.84 nA against the 3.0 nA aimed at for the layout.

## Power

The larger post amplifier pair brought the pixel to 67.1 uW at tt. The stage-current reference is now three input units fed 3 uA, at the stage density, instead of a full stage at 4 uA, so the pixel reads 64.3 uW in the last sign-off run (with the later changes of the next notes). That widened the loop margin's spread over mismatch (worst 52.1 deg at tt against 54.8 deg with the full reference, in the runs of that step).

## Replica loop with low resistors when hot

At the crossing of ss, 1.62 V and 125 C with resistors low, Rf's reference is about 368 kohm, and its copy needed more overdrive than the replica OTA could give. vfb sat 187 mV below vdd with the OTA's output device in triode, the loop had no gain (-1 dB) and Rf read 22% high. Rf and its copy are now L 9 instead of 13, so every corner needs about 30% less overdrive, and vfb keeps 293 mV of room at that crossing. The copy's gain from vfb to its drain grows as the overdrive falls, so the replica loop then read 40 deg at ss_cold. The capacitance on vfb went to W 30 / L 15 (59 deg), which slowed vfb's start-up to 9.5 us at ff_hot, and it is now W 26 / L 15, which gives 55 deg at ss_cold and start-up within 8.2 us. An L of 11 left the loop only 6 dB of gain at the crossing and was not kept. Rf's overdrive at ss_cold is now about 0.13 V by the model's threshold, under the plan's 0.2 V floor.

## Canceller range at fs hot

At fs, 125 C, with 0.5 uA ambient, the integrator's output stopped at 0.69 V, which is vout plus the pair's Vsg less its saturation voltage, and the W 0.42 / L 8 sink could not take the ambient at that gate voltage. vout sat 91 mV below vstar, and the canceller and TIA loop benches read -180 deg there. The sink is now W 0.84 / L 4, four times the W/L in the same area, and needs a lower gate. Its higher gm doubled the canceller's crossover to 14 to 22 kHz, which let the canceller take more of a 1 uA burst's mean, so the integrator's tail is halved to 11 nA (four L 20 devices in series) and the crossover is back at 6 to 11 kHz.

## Estimated wire loads in the drawn block

The first LVS of the TIA core failed with "the schematic holds ideal elements, which can't be drawn: cw1, cw2, cwrf". The estimated wire loads on the stage outputs and `vrf` were still in `circuits/tia.spice`. They are gone, since the extracted core now carries its own wiring.

## Poly contact beside the sink's substrate tap

Magic's full rules reported one error (licon.9 with psdm.5a, poly contact to p+ diffusion under 0.235 um) at the sink's gate contact, which faced the substrate tap strip. The tap strip under the sink now stops short of the gate contact.

## Schematic runs beside the extraction

A TIA loop run with `--schematic` read 66.4 deg at ff_hot where the configured netlists read 63.5 deg. That flag replaces every block with its plain schematic, so the bias block also lost res_xhigh_po's restored temperature coefficient, and the two runs differed in more than the layout. The configuration now takes the TIA core's layout from a variable, and `-D tia_layout=` runs the TIA schematic with the other blocks' simulation netlists unchanged (`make extraction-compare`).

## Whole-pixel targets without the drawn core

`make crossings` on a checkout without build/gds failed in 126 of its 140 runs with "layout of tia: there is no file build/gds/tia.gds". Since the configuration of kind models takes the TIA core from its layout, every make target that simulates the whole pixel (typ, corners, mismatch, selftest, crossings) needs the GDS, and only signoff had it through extract. Each of them now depends on gds.

## TIA margin over mismatch on the extracted core

The first sign-off run on the extracted core read 49.9 deg at tt over the 100 mismatch samples (sample 69), against 50 deg, and 61.2 deg at ff_hot. With the estimated loads the schematic had read 53.3 and 63.0 deg. The drawn outputs of stages 1 and 2 carry 10.0 and 9.5 fF of wiring, three times the 3 fF estimates, which lowers their poles.

Attempt 1 (not kept): the stage 1 MOS capacitor (W 2 L 2) taken out. A sweep of its width on the schematic showed that it cost margin at every corner (W 0.5 to 2 at ff_hot gave 65.0 to 63.5 deg), and without it the extracted core read 54.2 deg over the samples. The specification asks for that capacitor, to give a maximally flat response, so it could not go (design review, finding 22).

Attempt 2 (kept): the capacitor sized by the new response bench, which measures the overshoot of a 40 nA step. Without it the step at ff_hot overshoots 3.6% at 0.5 uA ambient, and each um of width adds about 0.75 points. At W 0.84 L 2 it reads 4.2% against the 4.3% of a maximally flat pole pair, and every other corner stays under 2.1%. The margin over the samples reads 51.8 deg at tt and 56.7 deg at ss_hot.

## Overload at cold crossings with ambient (open)

At -40 C with 1 uA peak and 0.5 uA ambient, the width distortion reads above 20% at three crossings (make crossings of 2026-12-23, schematic): 24.98% at sf and 1.62 V, 22.99% at sf and 1.98 V, and 21.98% at ss and 1.62 V with resistors and capacitors low. The locked ss_cold corner reads 19.98%, on the edge of its limit, from the same cause. The canceller takes part of the burst's mean, so in dark chips vout rises well above vstar, where Rf does not compress, and it rises slowly (about 1.4 V/us at sf, 1.62 V, -40 C) while vtia3 sags, because stage 3's shunt gives up its current then (see TIA loop at the bias that a burst leaves). Dark chips are decided late and come out short.

Attempt 1 (kept): the canceller's tail halved, for the reason of the previous note. It took sf, 1.62 V, -40 C from 31% to 25%.

Attempt 2 (not kept): the rail tie at 30 kohm instead of 60 kohm. The sag fell from 160 to 140 mV and the distortion did not move (24.9%).

Attempt 3 (not kept): the canceller's tail halved again (eight L 20 devices in series, crossover 6 kHz at ss_cold). It read 19.98% at sf, 1.62 V, -40 C, but only because the 34 us bench then sees less of the canceller's drift onto the burst's mean. The steady state, with the mean fully cancelled, would be no better, so this was not kept as a fix.

On the extracted TIA core with the stage 1 capacitor at W 0.84 the same crossings read 24.98%, 21.99% and 21.97% (make crossings of 2026-12-23), and ss_cold reads 18.98%.

The reception bench does not measure the steady state with the canceller fully settled on a burst's mean. With its parameter settled=1 the operating point and the 2 us before the first chip carry the chips' mean, so the canceller starts settled on it. The locked ss_cold corner then reads 33.95% at 1 uA with no ambient and 33.94% with 0.5 uA, and the three cold crossings read 35.20%, 34.94% and 31.58% with 0.5 uA (`signoff sim crossings/crossings.toml rx` at each corner, 2026-12-23, extracted core, with the decision filter). The design before the filter read 32.86% at ss_cold and 34.68% at sf, 1.62 V, -40 C, so the filter does not cause it. With the mean cancelled the dark chips are a current out of `pd`, and Rf, a triode device whose gate-source voltage is set from `pd`'s side when the current flows that way, saturates near Vov / 2R, about 0.1 uA at ss_cold. The loop opens in every dark chip, `vout` runs up to about 1.35 V, near stage 3's rail, and comes back late. The swing clamp beside Rf is the fix (see Overload after a long stream).

With the quiet rail and stage 1 doubled, the unsettled bench of the row overload_distortion reads 16.89%, 14.84% and 13.85% at the three cold crossings with 0.5 uA of ambient, under 20%. With the canceller settled (row overload_distortion_settled of the crossings) it reads 30.05% at sf, 1.62 V, -40 C, 28.95% at sf, 1.98 V, -40 C, 25.96% at ss, 1.98 V, -40 C and 25.94% at ss, 1.62 V, -40 C with resistors and capacitors low (make crossings of 2026-12-23, extracted core). The settled steady state still misses at those four crossings, for the cause above.

With the swing clamp the settled bench reads 15.95% at sf, 1.98 V, -40 C with 0 and 0.5 uA of ambient, 12.97% at ss, 1.98 V, -40 C with both, and 13.62% at ss, 1.62 V, -40 C with resistors and capacitors low and 0.5 uA, with 0 bit errors (`signoff sim crossings/crossings.toml rx` at each crossing, 2026-12-24, extracted core). Three runs start from ngspice's transient operating point instead, with the canceller away from the chips' mean: sf, 1.62 V, -40 C with 0 and 0.5 uA, which read 17.59% and 13.93%, and ss, 1.62 V, -40 C with resistors and capacitors low and no ambient, where `vout` starts 288 mV above `vstar` and the bench reads 4 bit errors. The settled case is not measured there, and the note stays open.

## Overload after a long stream

A packet sent 20 us after a 600 us stream of 1 uA chips read 38.93% half-bit width distortion at ss_cold with no ambient and 34.95% with 0.5 uA, against 20%, while tt, ss_hot and ff_hot read 3.96 to 12.07% (`signoff sim` of the stream bench at the four locked corners, 2026-12-24, extracted core). The bit errors were 0. Over the stream the canceller takes up the chips' mean (`vdc` 0.66 V at the stream's end at ss_cold), so every dark chip and the dark gap draw current out of `pd`. Rf saturates for that current, the loop opens and `vout` sat at 1.20 V through the gap, against about 0.6 V at rest. The canceller slews back only about 35 mV in the gap, so the packet starts with the coupled average at the clamped level and the offset trim set for the stream. This is the mechanism of Overload at cold crossings with ambient, now seen at a locked corner. The reception bench did not show it, because it starts each packet with the canceller settled in the dark.

Attempt 1 (not kept): a diode-connected NMOS beside Rf (gate and drain on `vrf`, source on `pd`), W 1 to 4 at L 0.15, with its body in Rf's p-well or on `vss`. It conducts only a threshold above `pd`, about 0.45 V, and the reception bench with settled=1 at ss_cold read 24.9 to 26.0% against 25.9% without it (schematic core, `signoff sim` of the rx bench).

Attempt 2 (not kept): a PMOS from `vrf` to `pd` whose gate sits a replica's Vsg under `vstar`, the replica being 40 copies of the clamp at 100 nA, with every well on `vtia`. The settled bench at ss_cold read 11.8% with W 2 L 0.5 (schematic), and the stream bench read 17.28% and 19.39% at ss_cold (old extracted core with the clamp beside it in the pixel netlist). L 1 needed a gate under the sink's room at ss_cold and read 17.95% settled. But the lvt PMOS threshold at ff_hot is only about 0.15 V, so the replica's Vsg fell to 8 mV, it ran out of Vsd, and the clamp leaked 0.43 uS at zero bias, 15% of Rf's conductance. The TIA's 40 nA step at ff_hot overshot 3.38% against 1.62% with the clamp held off, and its -3 dB band read 9.4 against 8.2 MHz (response deck, schematic core), which takes the extracted core past the step and decision band rows.

Attempt 3 (not kept): attempt 2 with a copy of the clamp at 0.4 of its width beside Rf's copy in the replica loop, so that the loop set the two together. The ff_hot step and band came back (1.43% and 3.57 MHz, schematic), but at power-up the copy held `ra` near `vclamp` and left the replica OTA little drive. `vfb` settled 14.1 us after vdd reached 90% at ff_hot and the trim 17.5 us (start-up bench, extracted core). A switch on `vfb` that held the copy off at power-up left 10.7 us, and the trim at ss_cold then took 26.3 us.

Attempt 4 (kept): the clamp at W 4 L 0.4 in its own n-well on `vdd`, with its gate from two copies whose wells are on `vtia`, carrying 20 nA from `vstar`. The clamp's threshold then sits above the copies' by the body effect of vdd - vtia, which is 0.25 V at ss_cold, where the clamp is needed, and 1.2 V at ff_hot, where its leakage mattered. At zero bias it conducts 0.02 uS at ss_cold and 0.03 uS at ff_hot, and it carries 0.5 uA at 0.20 V above `pd` at ss_cold (DC sweeps of the clamp and its replica outside CI). At sf, -40 C the copies need more Vsg than `vstar` leaves, so their sink runs in triode and the gate sits at 16 to 71 mV instead; the clamp then turns on later than planned there (operating points of the crossings' reception runs, 2026-12-24). Two details came with it. With the gate's capacitor to `vss`, the gate started low at power-up, the clamp clipped the power-up swing of `vout`, the offset trim's first pump was shorter, and in the dark the trim then walked 6.6 mV from its value against 6 mV, so the row startup_offset_loop read 25.2 us at ss_cold. The capacitor now returns to `vdd`, the clamp stays off until about 12 us, and the walk is 3.9 mV, as with the clamp held off (start-up deck at ss_cold, run outside CI, extracted core). And the operating point at ss_cold found no solution by gmin or source stepping and fell back to a transient one at zero supply, so a nodeset on `vclamp` joins the bias block's others. Copies with their wells on `vdd` as well had also failed there, with 0.5 uA of ambient. The model bench's operating points with the offset trim held still fell back to the transient one at ss_cold with 0.5 uA of ambient, each taking minutes, and the bench ran past its 20 minutes in CI, which left the rows model_noise and rail_noise without a value there. An iteration that takes `vout` far above `pd` turns the clamp on hard, so nodesets on `vout` and on Rf's feedback end `vrf` at their level joined the others, and every locked corner at 0 and 0.5 uA then converged by gmin or source stepping in under 20 s (the model bench's figures deck, run outside CI, extracted core). A nodeset on `pd` instead of `vrf` converged at more of the crossings' settled reception runs, but left the TIA loop bench at ss_cold with 0.5 uA on the transient fallback, where the planted fault shunt_current_doubled then ran past its 30 minutes. With the nodesets on `vout` and `vrf` the operating points of every bench at the four locked corners, outside the mismatch samples, converge directly except the droop bench's at ss_cold with 0.5 uA, and so does the TIA loop bench under that fault (96 decks of the make test of 2026-12-24 run to their operating point outside CI).

With the clamp the packet after the stream reads 9.95% and 10.3% at tt with 0 and 0.5 uA of ambient, 16.78% and 17.43% at ss_cold, 9.04% and 9.02% at ss_hot and 4.01% and 3.73% at ff_hot, with 0 bit errors, and the first packet after the dark (row overload_distortion) reads 16.38% at ss_cold and 3.86 to 13.95% in its other runs (make test of 2026-12-24, extracted core). The TIA's step overshoot at ff_hot reads 3.80% with 0.5 uA, the decision band 3.04 to 3.69 MHz and the pixel's power 78.6 uW at tt, all within their rows.

## Packet 30 to 40 us after a long stream

The stream row sent its packet 20 us after the 600 us stream, on the low side of the worst gap, and ngspice's default trapezoidal rule at reltol 1e-3 with 2 ns steps read this case about 0.6 points low. The stream bench now delays the packet by a parameter, and the rows run it at gaps of 20, 30 and 40 us, with gear integration at reltol 1e-4 and 1 ns steps (0.5 ns steps moved the figure by under 0.01 points in runs outside CI before the change below). With the trim sinks as they were it read 17.10%, 19.49% and 20.16% at ss_cold with no ambient, and 18.01%, 19.43% and 15.64% with 0.5 uA, at gaps of 20, 30 and 40 us, with 0 bit errors (`signoff sim` of the stream bench at ss_cold, 2026-12-25, extracted core).

A run of the same deck outside CI with more nodes written (ss_cold, 40 us, no ambient) shows the cause. The canceller is slew-limited at 1.2 mV/us, so it takes about 500 us of the stream to climb onto the chips' mean, and then it slews back at about 1.7 mV/us in the dark gap, 69 mV of `vdc` in 40 us, while the clamp holds `vout` at 0.75 to 0.80 V against `vstar`'s 0.61 V. The packet then arrives with its mean under-cancelled, `vout` falls 0.20 V to its packet level, and the coupled average starts 136 mV under `vstar` at the pair's gate and comes within 15 mV about 8 us later. The offset trim walked down at about 0.26 mV/us all through the stream, 162 mV in all, because the duty error of the 1 uA chips (light runs about 22 ns long and dark runs as much short) asks more than cutting the trim sink off gives (about 16 mV at the pair's gate at tt, the W 1.5 sink's current scaled to W 1), so the loop sat at the end of its range. The preamble's first runs were 60 to 70% of a chip wrong, the error decayed with about 4.4 us, and the first payload runs read 17 to 20% against 9 to 14% later in the payload.

Attempt 1 (not kept): both trim sinks at W 2 (0.7 uA each), with stage A's shunts at W 5 to carry the added current, which doubles the trim's range. The worst case read 17.25% (ss_cold, 40 us, no ambient), but the trim still ran to the end of its range, and the pixel drew 80.21 uW at tt with 0.5 uA of ambient, over the 80 uW of the power budget (`signoff sim` of the stream and reception benches, 2026-12-25, extracted core, with the four devices' junction areas left out).

Attempt 2 (kept): both trim sinks at W 1.5 and the shunts at W 4.5. In the model bench's operating point of the make test of 2026-12-25 each sink carries 0.58 uA at tt, a range of 24 mV at the pair's gate at tt and 18 mV at ss_cold, and stage A's diodes 0.98 uA, for a gain of 2.3. The worst case read 18.44% in the same runs outside CI, again without the junction areas. In the make test of 2026-12-25 (extracted core) the stream rows read 0 bit errors in every run, and the worst chip at gaps of 20, 30 and 40 us reads 15.41%, 17.79% and 18.57% at ss_cold with no ambient and 16.16%, 17.58% and 13.75% with 0.5 uA, 6.59 to 9.30% at tt, 6.49 to 8.68% at ss_hot and 3.28 to 4.25% at ff_hot. The first packet after the dark (row overload_distortion) reads 15.88% at ss_cold against 16.38% before, the pixel draws 79.40 uW at tt with 0.5 uA of ambient against 78.6 uW, and the noise at the decision at ff_hot reads 2.98 nA against 2.95 nA. The range is still short of the stream's duty error: in the run outside CI the trim still walked 141 mV down by the stream's end, at about 0.22 mV/us, and the packet's first payload runs still carry the coupled average's recovery from the step in `vout`, whose 2.6 us the plan's margin budget sets.

In that make test the operating points of the stream bench at ss_cold with 0.5 uA of ambient (all three gaps) and of the replica loop bench at ss_cold with 0.5 uA came only from ngspice's transient fallback, which sign-off notes. The stream runs started with `vdc` at 0.378 V and `vout` at 0.430 V, but `vdc` read 0.718 V at the stream's end, the same to 0.1 mV as the run before the change, which started from `vdc` at 0.965 V, so the packet does not see the starting point. The replica loop read 55.18 deg there, 3.9 mV off balance, against 55.17 deg at zero ambient. The solver's path moved with the trim sinks' sizes, and no nodeset was added for it.

## Packet after a stream twice as long

A packet 40 us after a 1,200 us stream of 1 uA chips was recorded at 20.67% half-bit width distortion at ss_cold with no ambient, with the offset trim at -269 mV against `post_tail_gate` at the stream's end, from a deck that was not kept. `make stream-length` now runs the stream bench's random stream on to 3,000 and 6,000 bits and sends packets 30, 35 and 40 us after each. Sign-off rows on the packet after 3,000 bits were tried and left CI (see Stream rows past CI's two hours). The runs below were made with a deck of their own for the 3,000-bit stream, one run for each gap, before the bench took its present form (see Stream rows past CI's two hours); its include sent the same current at every chip's centre as the present one (ngspice runs of the includes into a resistor, outside CI). A run of it with every point written (ss_cold, 40 us, no ambient, extracted core, 2026-12-25) shows the trim walking down at about 0.22 mV/us for the whole stream, -142.8 mV at 600 us and -276.0 mV at its end, while `vdc` stops climbing at about 700 us (0.669 V). In the gap the trim walks 46 mV back and the packet finds it at -229.9 mV. The packet read 17.77% and 0 bit errors, against 18.57% after the 600 us stream (make test of 2026-12-25), so the 20.67% was not reproduced. The trim's walk does grow with the stream's length, but the packet's chips carry the same duty error as the stream's (light runs long), and a trim below its range leaves the trim sink off just as a trim at the end of its range does, so the first payload runs read no worse.

Attempt 3 (not kept): a floor under the trim. A clamp from `vdd` fed the trim once it fell to where its sink carried about a tenth of its balance current, with its gate one Vgs above a diode of the sink's own kind fed 31 nA (tt) from stage A's shunt gate, about 0.06 uW. It held the trim at -135.8 mV at the stream's end and -99.0 to -86.0 mV at the packet, and the packet read 17.03%, 18.24% and 18.90% at 30, 35 and 40 us with no ambient at ss_cold, against 17.77% at 40 us without it. After the 600 us stream it read 18.20% and 18.98% at 30 and 40 us, against 17.79% and 18.57% (`signoff sim` of the 3,000-bit deck and the stream bench, ss_cold, 2026-12-25, extracted core). A trim held higher takes up less of the packet's own duty error, so every figure rose, and the floor was left out. Its 6,000-bit runs were stopped before they ended.

Without the floor the packets after 3,000 bits read 0 bit errors in every run, and at ss_cold 16.19%, 17.25% and 17.77% at 30, 35 and 40 us with no ambient and 17.11%, 15.12% and 13.36% with 0.5 uA, against 17.79% and 18.57% at 30 and 40 us with no ambient and 17.58% and 13.75% with 0.5 uA after the 600 us stream (make test of 2026-12-25). At 40 us with no ambient tt reads 6.70%, ss_hot 7.13% and ff_hot 3.70%, where the trim ends the stream at -291.4, -153.0 and -18.3 mV. With 0.5 uA at ss_cold the trim ends the stream at -290.3 mV. The other runs, at tt, ss_hot and ff_hot at 30 and 35 us or with 0.5 uA, were not made before this record (`signoff sim` of the 3,000-bit deck, 2026-12-25, extracted core; the figure at ss_cold, 40 us and no ambient is the run with every point written). After 6,000 bits (2,400 us) the packet at ss_cold with no ambient reads 16.26%, 17.30% and 17.77% at 30, 35 and 40 us, with 0 bit errors, against 16.19%, 17.25% and 17.77% after 3,000 bits. The trim ends the stream at -498.1 mV and meets the packets at -464.3 to -451.6 mV, while `vdc` ends it at 0.669 V as after 3,000 bits (`signoff sim` of 2026-12-26 with the 3,000-bit deck of 2026-12-25 run on to 6,000 bits, one run for each gap, extracted core). The worst packet is unchanged; at 30 and 35 us it reads 0.07 and 0.05 points higher, above the 0.02 points that a fork and a run of its own differ by. The present bench, run on to 3,000 bits with its forks (`signoff sim` with `--at longest=3000`, ss_cold, no ambient, 2026-12-26, extracted core), reads 16.18%, 17.25% and 17.77% at 30, 35 and 40 us with 0 bit errors, and the same 15.39%, 17.76% and 18.43% after 1,500 bits as the sign-off's runs of that bench. The trim's walk itself is not mended, and signoff/pending lists that. It does matter for a weak packet (see Weak packet after a strong stream).

## Stream rows past CI's two hours

Each stream row's gap was a run of its own from power-up: 24 runs of 677 us of simulated time for the 600 us stream and, with the long stream rows, 24 of 1,277 us for the 1,200 us stream, all at 1 ns steps, every run simulating its whole stream again. The sign-off with the long stream rows did not finish within CI's 7,200 s; the one before them had passed in 6,868 s.

Attempt 1 (not kept): ngspice's snapshot, snsave at the stream's end and snload for each gap. ngspice 45's snload sets the devices up for temperature before it loads the snapshot, at 27 C whatever the deck's `.temp`, and resume does not set them up again, so away from tt a gap went on at the wrong temperature. At ss_cold `vout` differed from the uninterrupted run by 0.17 V within 2 us of the load; at 27 C it matched to 1.2 uV (runs outside CI of a 15-bit stream, extracted core, 2026-12-26).

Attempt 2 (not kept): device bypass (`.options bypass=1`) took about a third off each step, but at ss_cold it gave an operating point that drew 38.8 mA from `vdd` (a run of the stream bench outside CI, 2026-12-26).

Attempt 3 (kept in part): the stream bench runs ngspice's shared library in its own process. It simulates the stream once, pauses 0.1 us before each stream length's end and forks the process for each gap; the copy turns the stream's next block and the other gaps' packets off by moving their pwl td a second on, resumes the same integration through its gap and packet, writes its tables and ends, one copy after another. One run at each corner and ambient gives the 1,500- and the 3,000-bit rows: eight runs of about 1,600 us in place of 48. A fork's packet after a 30-bit stream at ss_cold read 13.67% half-bit width distortion against 13.69% for a run with only that packet, its `rxd` crossings within 84 ps and `vout` within 37 uV (runs outside CI, extracted core, 2026-12-26). The difference comes from the pause and from the breakpoints that the packets turned off had already set. In the sign-off's own runs of the present bench (`.ci/run` on a fresh clone, 2026-12-26), read from the forks' tables before the runs had ended, the packets after the 600 us stream read 0 bit errors everywhere. At ss_cold they read 15.39%, 17.76% and 18.43% at 20, 30 and 40 us with no ambient and 16.17%, 17.54% and 13.72% with 0.5 uA, against 15.41%, 17.79% and 18.57%, and 16.16%, 17.58% and 13.75%, from the runs for each gap (make test of 2026-12-25). The worst at tt, ss_hot and ff_hot reads 9.30%, 8.67% and 4.25% against 9.30%, 8.68% and 4.25%. The case at ss_cold, 40 us, no ambient moved 0.14 points lower, more than the 0.02 points of the short check. The runs after the 1,200 us stream did not end before that sign-off was stopped.

With the rows after 3,000 bits in CI and the forks one after another, the sign-off did not finish within CI's 7,200 s either. Each run carried about 1,600 us of simulated time in one process, against 677 us for the longest run of the sign-off that had passed. Runs outside CI of the first 40 us of the stream at ss_cold (2026-12-26, extracted core) show that the time goes into the steps, not into the driver: 297 s through the shared library against 283 to 310 s for the ngspice program, 278 s with the KLU solver, and 46,988 points in 40 us, about 6 ms a point with the operating point included. At that rate a 1,200 us stream alone takes about 7,000 s.

Fix: the sign-off rows keep the 1,500-bit stream, and the forks of a length run side by side, so a run's longest chain is the 602 us stream and its 73 us branch, as long as one run for each gap was, with less than half the simulated time in all. The packets after 3,000 and 6,000 bits run outside CI with `make stream-length`.

In the sign-off of this form (`.ci/run` on a fresh clone of 34d1190, 2026-12-26, extracted core) every packet reads 0 bit errors and every width lies within 0.04 points of the runs for each gap, with 15.40%, 17.79% and 18.57% at ss_cold with no ambient against 15.41%, 17.79% and 18.57%. The 0.14 points of the earlier form therefore came with its 3,000-bit packets or its later stop time, which were not told apart; with them the runs on to 3,000 bits read 18.43% there.

## Weak packet after a strong stream

The stream rows send their packet at 1 uA, as strong as the stream. A copy of the stream bench whose packets read their peak from the environment was run outside CI with 40 nA packets after the rows' 600 us stream of 1 uA chips, with no ambient (2026-12-26, extracted core). The results are given in the table below.

| Gap | tt | ss_cold |
| --- | --- | --- |
| 20 us | no rxd edge after the preamble's | no rxd edge after the preamble's |
| 30 us | 63 bit errors | no rxd edge after the preamble's |
| 40 us | 45 bit errors | 0 bit errors, 44.51% half-bit width distortion |
| 100 us | 0 bit errors, 7.13% | 0 bit errors, 8.26% |
| 200 us | 0 bit errors, 7.20% | 0 bit errors, 9.68% |
| 400 us | 0 bit errors, 8.12% | 0 bit errors, 11.47% |

The pixel is deaf to a 40 nA packet for between 40 and 100 us after the stream. The offset trim is the main cause. At the packets 20 to 40 us after the stream it still sits 88 to 126 mV below `post_tail_gate`, so its sink is off and the pair is out of balance by the sink's whole current. It walks back at 1.2 to 2 mV/us and is within 20 mV of balance at the packet 100 us after the stream, which is then received although `vdc` is still at 0.43 V (tt) and 0.52 V (ss_cold), far above its dark level. In the first 40 us `vout` also falls at 5 to 6 mV/us at tt and about 2.5 mV/us at ss_cold as the canceller lets go, and the post amplifier's 2.6 us average trails it by about 14 and 6 mV, against the +/-10 mV that 40 nA gives. The trim walks on for as long as a stream lasts (-281 mV after 3,000 bits at ss_cold), so a longer stream should leave the pixel deaf for longer. That was not run. Nothing was changed for it, and signoff/pending lists it as weak_after_stream.

## False operating point of the canceller bench at a cold crossing

At ss, 1.62 V, -40 C with resistors and capacitors low and 0.5 uA ambient, the canceller loop bench of the last crossings run gives no margin, because `vout` sits 1333 mV from `vstar` (make crossings of 2026-12-23, extracted core). Its post refuses an operating point more than 50 mV off balance, where runs before then printed -180 deg. Its operating point had `vstar` at 1.89 V, above the 1.62 V supply, `vdc` and `vfb` at the rail and `pd` at 88 mV, which no circuit of this kind can reach. It is the false operating point that the kit's res_xhigh_po body can give after gmin stepping. The same deck run outside CI without the simulator's hsa compatibility mode finds the real point (`vout` 18 mV under `vstar`), and the run before the capacitor went back at W 0.84 passed there, so the solver's path, not the circuit, decides it. A nodeset on `vdc` did not move it and was not kept. In the later crossings record with the decision filter, the quiet rail and stage 1 doubled, the same bench finds the real point there (`vout` 18.4 mV under `vstar`) and reads 89.7 deg (make crossings of 2026-12-23, extracted core). Nothing was changed to aim at it, so the solver's path may find the false point again when the circuit moves. It is no longer listed in signoff/pending, and the bench's post still refuses any operating point more than 50 mV off balance.


## Post amplifier offset over mismatch

The trip bench read 7.6 mV at 3 sigma over 20 samples at tt (sign-off run of 2026-12-23, extracted core), and 8.0, 8.3 and 9.9 mV at ss_cold, ss_hot and ff_hot in a rerun of the same design. The decision margin counts 2 mV. The kit's matching constants (5.5 mV um for nfet_01v8_lvt, 10.9 mV um for pfet_01v8_lvt) put about 0.8 mV on each pair device, 0.6 to 0.7 mV on each stage A diode and shunt referred through their gm, and about 1 mV on stage B, all at the pair's gate. A rerun with every comparator device four times wider and longer took the sigma at the TIA output only from 2.52 to 2.30 mV, so the comparator adds about 1 mV there. Bringing the whole chain to 2 mV at 3 sigma by area alone would take about twenty times the area of each device, and the pair's gate would then load the coupling capacitor.

The post amplifier now has an offset loop. A pump integrates the decision onto the gate of a trim sink on `a2`, and a matched sink on `a1` sits on the tail bias. The Manchester chips are DC-balanced, so the loop holds their duty at one half, which nulls the pair, both stages and the comparator together. The trip bench now reads 0.27 mV at 3 sigma at tt (mean 0.00 mV), and 0.35, 0.35 and 0.02 mV at ss_cold, ss_hot and ff_hot, over the same 20 samples on the extracted core. The loop adds about 1,450 um² of gate area, mostly the 5.5 pF on the trim (800 um²) and the two filter capacitors (480 um²).

Attempt 1 (not kept): the pump's pair was switched by `rxd` and its complement directly, with a 2.6 nA tail. At ff_hot with 40 nA the reception bench gave 3 and 6 bit errors at 0 and 0.5 uA ambient. The trim walked 30 mV down during the payload while the duty stayed under one half, because the hard-switched pair pushed several nA more one way than the other, more than its own tail. The trip bench could not show this, since its loop settles in the operating point with no chips. With a 10 nA tail and W 0.42 / L 0.5 switches the walk fell to 5 mV in 30 us, still about a tenth of the tail.

Attempt 2 (not kept): RC filters (res_xhigh_po of 2 Mohm and 1 pF) ahead of the pair. At ff_hot the trim then settled within 3 mV of its operating point, but in one mismatch sample of the trip bench gmin stepping found a false operating point with a filter node at 774 kV and the loop at its limit, which read -18.8 mV. PMOS filter capacitors, whose diffusions clamp the node at vdd, removed that point, but three other samples then found no operating point at all and fell back to a latched one.

Attempt 3 (not kept): transmission gates of regular-threshold L 20 devices as the filter resistors. Every bench failed its operating point at ss_cold and ss_hot, where the gates hardly conduct at mid supply at 1.62 V.

Attempt 4 (not kept): one low-threshold L 8 transmission gate as each filter resistor. The operating point converged everywhere, but the filter's time constant was only about 0.2 us, so each 2 pF filter capacitor swung nearly the full supply every chip and the pixel drew 74.2 uW at tt against 64.3 uW before the loop.

The filters now use three such gates in series, and the pixel draws 70.1 uW at tt (reception bench, 40 nA, 0.5 uA ambient). The trim sinks and the larger shunts take most of the remaining 5.8 uW. The operating point converged in all 80 trip samples (20 at each corner) and in every other bench at every corner.

## Trip bench with the offset loop

With the loop free, the trip bench read hysteresis down to 0.19 mV and an offset of 0.59 mV at 3 sigma at tt. The triangle is not balanced like the chips, so the loop followed it and moved the threshold between the trip points. The AC gain read -96 dB, because the operating point leaves the latch balanced and the linearised loop through it nulled `outp` - `outn`. The bench now holds the trim at the value that its operating point settles to, and reads the gain with the held trim moved 20 mV, which decides the latch.

Before the loop, no sample read a negative hysteresis. Over 20 samples at each corner the hysteresis ran from 0.80 to 3.36 mV. The bench reads the static window plus twice the comparator's delay times the ramp at the gate (about 8 mV/us), and both are positive, so the comparator alone cannot read below zero. Only a threshold that moves during the triangle can, as the free loop shows. With the triangle slowed to a quarter, the nominal hysteresis fell from 1.25 to 0.45 mV at tt and from 0.86 to 0.24 mV at ff_hot (runs of the trip deck outside CI, extracted core), so the static window is only about 0.2 mV at tt and close to nothing at ff_hot. Most of what the bench calls hysteresis is about 50 ns of comparator delay.

The trip bench reads the offset with the loop settled on a static input. Under chips the loop balances the duty instead, and so also works against the chain's own pulse-width distortion. In the reception bench at 40 nA and zero ambient the trim moved 5.9 mV at tt, 6.8 mV at ss_cold and 2.2 mV at ff_hot during the 36 us run and had not quite settled. Through the trim's gain (0.15 to 0.20 of the pair's gm) that moves the threshold by 1.3, 1.2 and 0.55 mV at the TIA output, away from the static null, towards equal light and dark chips.

In the dark there is nothing to balance. The loop walks the threshold to and fro across the hysteresis and `rxd` toggles with pulses of about 1.3 us (tt, a 150 us run outside CI with no signal), where before the loop it stayed at whichever level the offset chose.

## Offset loop start-up

The trim was held by two MOS capacitors to ground, so it started at 0 V at power-up and the pump raised it at about 5.5 mV/us. A run of the start-up bench outside CI at tt with the trim saved (extracted core) read it at 0.024 V at 10 us, 0.194 V at 40 us and 0.47 V at 119 us, against 0.684 V settled. Until then the trim sink on `a2` is nearly off and stage A is unbalanced by about 0.35 uA, about 15 mV at the pair's gate, where a 40 nA signal gives about +/-8 mV. The same power-up with 40 nA chips from the start (the reception bench's chips with the start-up bench's supply ramp, run outside CI at tt, extracted core) missed 95 of the 106 sent edges, and `rxd` had not followed the chips by the end of the pattern at 34 us.

The trim capacitor is now two MIM capacitors of W 37 / L 37 (5.5 pF together, as before) from the trim to `post_tail_gate`. As the bias comes up the trim rises with the fixed sink's gate, so stage A starts balanced and the pump only has to take out the offset. A MOS capacitor cannot be used there, because its gate would sit at about zero volts against its channel. The start-up bench now reads the trim's settling as `trim_settle_us`, the time after vdd reaches 90% from which the trim stays within 6 mV of its value in the operating point. At the trim's gain of 0.15 to 0.20 of the pair's gm, 6 mV is 0.9 to 1.2 mV at the pair's gate. In the dark the loop walks the trim about +/-5 mV across the hysteresis, so a tighter band would time that walk and not the acquisition.

| Corner | settle_us | trim_settle_us |
| --- | ---: | ---: |
| tt | 6.26 | 0.17 |
| ss_cold | 8.17 | 0.16 |
| ss_hot | 6.14 | 0.22 |
| ff_hot | 7.65 | 2.60 |

These are from `signoff sim` of the start-up bench at each corner (extracted core). `post_tail_gate` comes within 1% of its final value by 2.0 to 2.1 us at every corner, as before the change (start-up deck with the node saved, run outside CI, extracted core). At ff_hot the trim capacitor now also couples the first `rxd` edges into it, as spikes of up to 8 mV for about 50 ns (at 4.4 us). The pump's current now also passes through the capacitor into `post_tail_gate`, which moves by up to about 2 mV with the pump's direction. That reaches both trim sinks and the stage B tail alike, so it is common mode.

With mismatch the trim has to travel the untrimmed offset, up to about 35 mV of trim (6 mV at the pair's gate) at 3 sigma, at the pump's 2 mV/us. Over 20 mismatch samples at tt the bench read `trim_settle_us` from 0.23 to 20.5 us, with 12 samples over 10 us. In that time the pixel runs with its untrimmed offset, as it did before the loop was added. The power-up with 40 nA chips from the start (below) over the same 20 samples at tt had `rxd` following every chip from 11.2 to 13.0 us, so the samples whose trim settles late receive as early as the others.

With the fix, the same power-up with 40 nA chips from the start gives `rxd` following every chip from 12.2 us at tt and 14.8 us at ss_cold (10.3 and 12.9 us after vdd reaches 90%). The trim is no longer the limit there, since it stays within 8 mV of `post_tail_gate` (under 1.5 mV at the pair's gate). `vout` swings about 300 mV while the rails and vfb come up (+285 mV at 4 us, -19 mV at 5 us at tt), and the coupled average then leaves the pair's gate 163 mV off `vstar` at 5 us, which recovers with its 2.6 us time constant (21 mV at 10 us, 9 mV at 12 us). This is not fixed.

Attempt 1 (not kept): the pump mirror at W 2 / L 8 instead of W 4 / L 16. The mirror's gate starts at zero at power-up and is charged only by the pump's own 11 nA, so for the first 10 to 15 us the pump can raise the trim but hardly lower it, and in the dark the trim sat 2 to 5 mV above its final value. The smaller mirror removed that delay, but the trim then swung 10 to 13 mV below its final value at tt and ff_hot, because the faster pump followed the null further while `vout` and the average were still settling.

## Decision noise above the noise row's band (open)

The noise row integrates the input noise from 100 kHz to 5 MHz, but the comparator sees everything that the TIA and the post amplifier pass. The input density rises as f squared above about 0.3 MHz, so the model bench reads 1.3 to 2.4 times the in-band figure at the comparator's input: about 3.5 nA at tt and 6.9 nA at ff_hot, where the TIA is fastest (model bench of 2026-12-23, extracted core, before the offset loop). With the offset loop nulling the offset, this noise sets the model's sensitivity, and the pixel at 3 sigma misses the stretch row's 30 nA at every corner but ss_cold.

Attempt 1 (not kept): a 0.17 pF MOS capacitor on each of stage A's outputs, a pole near 3.5 MHz. The decision noise fell from 4.26 to 2.69 nA at tt and from 6.69 to 4.32 nA at ff_hot, but the overload distortion at ss_cold rose from 18.98% to 28.96%, because stage A's 0.38 uA diodes slew-limit on the capacitor in overload.

Attempt 2 (not kept): a 230 kohm res_xhigh_po in series with the coupling capacitor, a passive pole near 3.9 MHz. The decision noise fell about as much, but the overload distortion at ss_cold rose to 35.98%, because the compressed overload waveform is asymmetric and a slower edge moves its crossings unequally.

Both attempts ran the model bench at tt and ff_hot and the reception bench at 1 uA at ss_cold on the extracted core.

The band must then come after stage B, the tailed pair, which steers its whole tail in overload and so limits both edges alike. It must also hold between 3.0 and 3.75 MHz at every locked corner, a spread of 1.25, while the TIA's own band runs from 4.1 MHz at ss_cold to 8.3 MHz at ff_hot (band bench, extracted core). A pole that stays put cannot do it. Rf falls as the TIA widens (res low, hot), so the filter's pole has to fall at the same corners. We took it from the gm of a diode in weak inversion at a fixed current, which falls as 1/T, against MOS capacitors in inversion, which hold within 1% over the corners by the gm/ID tables. A MIM would have moved the pole 11% the wrong way at each skewed corner. The bands below are the band bench's at tt, ss_cold, ss_hot and ff_hot with no ambient (`signoff sim ... band`, extracted core, before the rail servo changed).

Attempt 3 (not kept): MOS capacitors on stage B's outputs with its load as built, a diode beside a shunt. The band read 3.73, 3.13, 3.45 and 4.96 MHz. At ff_hot the shunts of both stages sat near triode (stage B's with a gds of 0.53 uS), so the load conductance did not fall with temperature there.

Attempt 4 (not kept): stage B's diode carrying the whole side current (W 8 to 24, L 1 to 4) with no shunt. With a W 16 L 4 diode the spread fell to 1.17, because the weak-inversion gm and the diode's own gate capacitance both move with the corners the right way. But stage B's gain fell from about 5 to 1.4, and the comparator's window and mismatch, referred back to the TIA output, took the trip bench's offset at tt to 0.98 mV at 3 sigma against 0.42 mV (one sample at 1.22 mV).

Attempt 5 (not kept): a shunt back on stage B at half the side current (W 4 L 8, which stays saturated at ff_hot). The offsets came back near zero and the band read 3.47, 3.08, 3.06 and 3.63 MHz, but stage A's gain of 5 to 10 drove stage B out of its linear range at 40 nA at ss_cold. The side that turned off then charged its capacitor from the shunt alone, and the width distortion at ss_cold read 35% at 1 uA and 41% at 40 nA.

Attempt 6 (kept): stage A's diodes carry a third of the side current (the shunt gate's copy of the pair cut from W 6.2 to W 5.1), which holds stage A's gain at 2.2 to 2.8 and stage B linear at 40 nA. Stage B has a W 16 L 4 diode carrying its whole side current and a W 2.6 L 4.8 MOS capacitor on each output. A new stage C, a copy of the old stage B with its gain of about 5, follows the filter, so the comparator sees the gain that it had before. The band reads 3.55, 3.10, 3.13 and 3.70 MHz with no ambient and 3.63, 3.25, 3.03 and 3.61 MHz at 0.5 uA (row decision_band). Stage C costs about 2 uW. At 1 uA the width distortion reads 19.95% at ss_cold, 11.2% at tt, 11.0% at ss_hot and 5.0% at ff_hot, and 40 nA is received without error at every corner. The model bench then read the noise at the decision at 3.05 nA at tt and 3.69 nA at ff_hot, against 4.27 and 6.93 nA, and the sensitivity at 34.9 and 39.2 nA, against 42.5 and 58.4 nA with the model as it stands now (model bench of 2026-12-23, extracted core, before the rail servo changed).

Attempt 7 (kept): the rail servo made quiet in band (see Rail noise in band). The rail's terms fell from about 1.8 nA to 0.55 to 0.72 nA. Its effect on the noise at the decision is given together with attempt 8's below.

Attempt 8 (kept): stage 1 as two copies of the stage in parallel at twice the current, which cuts its voltage noise by about the square root of 2. The pixel draws 78.4 uW at tt against 70.8 uW before and the budget's 80 uW, with the post amplifier's shunt gate and the comparator's output copies cut to make room. The noise at the decision (model bench, worst ambient, with the ambient's shot noise and the sink's own noise) then reads 2.34 nA at tt, 1.92 nA at ss_cold, 2.42 nA at ss_hot and 2.95 nA at ff_hot against 2.3 nA, and through the comparator's pole 1.93 nA at tt and 2.31 nA at ff_hot. The model's sensitivity at a bit error rate of 1e-6 for a pixel at 3 sigma of offset reads 25.5, 23.8, 28.2 and 28.6 nA, which meets the stretch row's 30 nA at every corner (make test of 2026-12-24, model on the extracted core).

This is the best of the eight attempts, and the row stays open in signoff/pending. What is left is stage 1's input device, about 1.07 nA of the in-band terms at tt, whose voltage noise on the 2 pF and the stage's own input capacitance rises as f squared up to the decision band. The band cannot come down: at ss_hot it already reads 3.05 MHz against the 3.0 MHz that a lone chip after a two-chip run needs, and the band's spread over the corners is fixed by Rf's. Another copy of stage 1 would take the power past the 80 uW budget at tt, since the pixel draws 78.4 uW.

## Linear benches through a balanced comparator

After the offset loop landed, the whole sign-off read pm_tia_mismatch at 5.6 deg (tt, sample 39) with 5 of 200 samples under 50 deg. The TIA had not changed. The loop's operating point is the one where the pump's two filtered inputs are equal, which holds `rxd` at mid supply and the comparator exactly at its balance. An AC analysis linearised there sees the comparator's positive feedback as a large gain, and the loop through it loaded `vout` through the coupling capacitor: sample 39's return ratio rose to 2.5 at 10 MHz. In the circuit the comparator is always decided.

Attempt 1 (not kept): 1 F on the trim, which only froze the loop. Sample 39 recovered, but sample 75 then read 33.8 deg with a notch near 2.1 MHz, because the comparator still sat at its balance.

Attempt 2 (not kept): the trim tied to the fixed sink's gate through 1 kohm, the state at power-up. The mismatch samples were decided by their own offset and read as before the loop (51.75 deg at tt, 56.7 deg at ss_hot), but the nominal corners have almost no offset, and pm_rail at ss_cold with 0.5 uA ambient read 44.5 deg against 64.9 deg with the trim 40 mV to either side.

Every bench that linearises the pixel (the four loop benches, droop, response, noise and noise_devices) now holds the trim 20 mV above the value that its operating point settles to, as the trip bench does for its gain, so the comparator is decided, and pm_tia_mismatch reads 51.7 deg at tt and 56.7 deg at ss_hot again. The model's figures deck and the comparison's noise deck hold it 5 mV above, which decides the comparator but leaves the post amplifier's gain as at the balance, since the model reads that gain. With the comparator decided, the model's decision noise at tt rose from 3.7 to 4.3 nA, and model_compare went from 0.40 to 1.0 (15.6 nA, 16 errors in 1,600 chips). The balanced comparator had been shaping both the model's transfer and the comparison's noise. The model's step deck holds the trim at the settled value, since its transient decides the comparator by itself.

## Start-up in ambient light (open)

The locked start-up row also runs at 0.5 uA of ambient, and there the rails and the canceller do not settle within the bench's 30 us. At the end of the run `vtia3` is still 77.4 mV and `vdc` 514.6 mV from their final values at tt, and 92.4 and 588.2 mV at ss_cold (`signoff sim` of the start-up bench with `--at iamb=0.5e-6`, 2026-12-23, extracted core). The trim settles there as it does in the dark. The cause is the canceller's slew. Its integrator charges `vdc` with about 11 nA into 3.5 pF, about 3.1 mV/us, and `vdc` has about 0.6 V to go, about 200 us, while the uncancelled ambient compresses Rf (calculated in Design review of the plan, finding 27). In the dark the same bench reads 6.26 us at tt. The start-up post used to print 1000 us for a node that had not settled, and now prints no figure and gives this reason, so the row reads not measured at 0.5 uA. The fix, a slew path of about 0.5 uA while `vout` stays far from its target, belongs to later work. The case is listed in signoff/pending.

## Model pattern margin at ss_cold

The model bench read the weakest chip of its pattern at 152.8% of half the signal at ss_cold and a BER of 1.4e-19 at 40 nA, which no channel with a coupled average and a 2.9 MHz TIA can give. The referral at 1 MHz was right, since noise, signal, offset and hysteresis all take the same one, and a 1 nA step, which the chain passes linearly, peaks at 0.94 of the transfer at 1 MHz. The pattern margin was wrong, because the model superposed the response to a 10 nA step, and at ss_cold that step takes stage B out of its linear range. One output's diode starves and that output runs up, so 300 ns after the edge the decision read three times the 1 nA step's response per ampere, while stage A's outputs read 1.18 times (step deck with `outp`, `outn`, `a1` and `a2` saved, run with `ngspice -b` at 1 and 10 nA, ss_cold, extracted core). At tt the same step peaked at 1.13 of the transfer at 1 MHz.

Attempt 1 (kept): the step is 1 nA, and a 2 nA step must give the same response per ampere within 5% of its peak. The response steps hold the trim 5 mV above its settled value and go towards light, so the comparator never switches during them, and the model refuses a step in which `rxd` changes. The weakest chip read 89.0% at ss_cold and 86.5% at tt. But model_compare at tt then read 4 (18.63 nA, 4 errors in 1,600 chips), against at most 3, and 2.67 at ss_cold (13.6 nA, 6 errors), in `signoff sim` runs of 2026-12-23 on the extracted core. The model now had the right margin and too many errors.

The missing part was the comparator. With the tt transients of that run at a quarter of their signal and noise, where the chain is linear, the decision's value at the sampling instant spread by 9.5 mV about chip levels of 22 mV, which by the Q function gives 16 errors in 1,600 chips, and `rxd` made none. Most of the noise at the comparator's input lies between 3 and 20 MHz, which the latch does not follow.

Attempt 2 (kept): the comparator is taken as one pole whose time constant is its delay on a 20 nA step, 15.7 ns at tt, on the noise and on the step response, and the chips are sampled 100 ns after the filtered response's half-way point. model_compare then read 0.8 at tt, 0.94 at ss_cold, 1.0 at ss_hot and 0.5 at ff_hot (see Model comparison).

With both attempts the model's sensitivity at BER 1e-6 reads 42.5, 36.9, 45.2 and 58.4 nA at tt, ss_cold, ss_hot and ff_hot (model bench of 2026-12-23, model on the extracted core), so ss_cold now misses the stretch row's 30 nA as well.

## Comparator window

The comparator's comment claimed about 1.6 mV of hysteresis at the TIA output. That was the trip bench's reading before the offset loop, and most of it is the comparator's delay times the bench's ramp. The static window that the model separates from two ramp slopes reads 0.20 mV at tt, 0.35 mV at ss_cold, 0.28 mV at ss_hot and 0.04 mV at ff_hot with the decision filter and stage C (model's trip runs outside CI, 2026-12-23, extracted core). Referred to the input that is 0.4 to 0.6 nA, a tenth to a fifth of the noise at the decision, so half the window costs under 0.1 sigma of margin. At 40 nA the decision crosses the band of plus and minus one sigma in about 15 ns, shorter than the noise's own correlation time near 50 ns, so the window does not need to be larger to keep a crossing single.

At ff_hot the window hardly exists. The lvt loads sit at a Vsd of 0.13 V there, under 4 UT, so the cross-coupled pair's gain stays under one. Attempt 1 (not kept): loads at four times the density (W 0.5 L 1) latched at ff_hot (0.40 mV) but gave 2.0 to 3.8 mV at the other corners before stage C existed. Attempt 2 (not kept): regular-threshold loads kept the latch at every corner (0.10 to 0.31 mV at k = 1.3), but the input pair then sat in triode at ff_hot (Vds 47 mV), the window did not grow with the cross-coupled ratio there, and the delay rose from 82 to 98 ns at tt. The comparator is kept as it was, and its comment now gives the measured window.

## Noise by device with the trim held

`make noise-devices` stopped with "generator rhold_1overf: not below xdut.xcore" once the noise benches held the offset trim. The hold resistor belongs to the bench, so its generators carry no `xdut.xcore` path. The reader now takes a generator with a bare name as a testbench element and lists it in a group of its own, so the sum check still sees every generator.

## Rail noise in band

The rail servo, its reference and its zero resistor made 1.84 nA of the input noise at tt and 2.10 nA at ss_cold (model bench, extracted core), against 0.8 nA at every corner. The servo crossed over at 0.75 to 1.3 MHz, inside the band, so its OTA, its reference and the replica moved `vtia` there almost unattenuated, and the pair's noise current and the zero resistor's own noise reached the pass gates through 510 kohm. Every such generator reaches the rails above the crossover as gm / (2 pi f C) of the pass devices, so the reservoir and the current into the zero resistor are the levers. Start-up is the limit on both, since the pass gates slew on the compensation capacitor and the pixel's late settling moves the offset trim in the dark. The figures below are from `signoff sim` runs of 2026-12-23 on the extracted core, the noise from the model's rail terms.

Attempt 1 (not kept): reservoirs three times larger (15 units on `vtia`, 9 on `vtia3`) with the servo unchanged. The rail terms fell to 0.71 nA at ss_cold, but start-up took 9.4 us there and the trim did not settle within 6 mV, because it walked 11 mV after `vout` crept back to `vstar`. With `vtia`'s reservoir alone tripled the rail read 0.95 nA, since `vtia3` moves stage 1's gate in the same sense as `vtia`.

Attempt 2 (not kept): 0.3 pF of MIM on the pass gates, a pole near 1.5 MHz above the crossover, with both reservoirs doubled. The input noise by .noise fell from 1.89 to 1.62 nA at ss_cold, but start-up took 10.1 us, because the gates could no longer jump by the tail current across the zero resistor.

Attempt 3 (not kept): 210 kohm of source degeneration on each side of the servo pair. The crossover fell to 170 kHz at ss_cold, and start-up took 11.8 us, because the rails' final approach follows the slower loop.

Attempt 4 (not kept): the compensation capacitor returned to a diode-connected replica of the pass device, or split between vdd and vss, so that the gates start near their final voltage. The slewing was gone, but start-up still took 9.7 to 9.8 us at ss_cold, because `vtia3` overshot while `vfb` was rising and then settled on the slow loop.

Attempt 5 (not kept): pass devices of half the width (W 13 and 3.75). The rail terms read 0.50 nA at ss_cold, but start-up took 8.5 us and the trim again walked out of its band.

Attempt 6 (not kept): reservoirs tripled, twice the servo tail (four units) into half the zero resistor (270 kohm at tt) and a W 2 servo mirror, so that the output device stays saturated at ff_hot. Start-up improved to 7.4 us at ss_cold and every row was met but one: the TIA's 40 nA step at ff_hot with 0.5 uA of ambient overshot 4.64% against 4.3%. With the old rail, `vtia3` sagged about 4 mV within the 400 ns step, which added to the settled step and hid part of the TIA's own overshoot. The overshoot grew with `vtia`'s reservoir (3.6% with 8 units, 4.4% with 12 and 4.6% with 15) and much more when `vtia3`'s reservoir was small (7.1% with 3 units).

Attempt 7 (not kept): 12 units on each rail with three times the servo tail. The overshoot read 4.30% and the rail terms 0.63 nA at ss_cold, but the trim walked out of its band at ss_cold.

Attempt 8 (not kept): attempt 6 with the rail tie at 25 kohm, one resistor of L 3.5. The rows were met, but in 3 of the 100 mismatch samples of the TIA loop at ss_hot gmin stepping found a false operating point with the tie's body at -23 and +35 V (`vout` 6.4 V from `vstar`), which the simulator's hsa compatibility mode reaches and a plain run does not.

Attempt 9 (kept): the 25 kohm tie made of three L 10 units in parallel, the length of the old tie, so that the tie's time constant stays near 0.9 us with the larger `vtia3` reservoir. The overshoot at ff_hot reads 4.17%, start-up at most 6.4 us (ss_hot), and the rail terms 0.54, 0.62, 0.57 and 0.52 nA at tt, ss_cold, ss_hot and ff_hot (`make noise-devices` on the schematic core: 0.51, 0.68, 0.45 and 0.41 nA). The overload distortion at 1 uA fell to 13.0% at ss_cold, the worst corner, against 19.0% before. The reservoirs take about 12,000 um² against 4,000 um² before, and the pixel draws 70.8 uW at tt against 70.1 uW. Over the 100 mismatch samples the TIA loop keeps 54.1 deg at tt (sample 9) and 59.4 deg at ss_hot, and the mismatch row gives no error in its 40 runs.

The trim's walk in the dark after power-up decides the start-up row of the offset loop, and it passed or failed at ss_cold from one attempt to the next. `vout` creeps back to `vstar` over about 15 us after power-up, as the shunt-gate filter (about 4 us at ss_cold) settles from the rail's rise, and while the creep lasts the decision reads dark and the pump raises the trim faster than it can lower it (see Offset loop start-up). A filter resistor of half the value shortened the creep but did not stop the walk and was not kept. This is not fixed.

## Planted model-noise fault after the quiet rail

The planted fault `shunt_filter_on_ground` returns the shunt-gate filter's capacitor to ground, so the shunts see the rail's noise between gate and source, which the model takes to be held out. With the rail terms at 0.5 to 0.6 nA it no longer parts the model from .noise by 20%: the model bench with the fault applied reads 7.0, 17.4, 3.9 and 2.3% at tt, ss_cold, ss_hot and ff_hot (`signoff sim` of 2026-12-23, extracted core). Three other single faults in the bias block were tried and none was caught either: the filter resistor at 1% of its length (6.2% at tt), the filter capacitor left out (4.8%), and the compensation capacitor returned to `vtia` (1.3%). The fault needs another aim, on a part of the model that still carries a large share of the noise.

After stage 1 was doubled the same fault is caught again: under it the model bench parts from .noise by 23.73% at ss_cold (2.72 to 23.73% over the four corners), against the row's 20% (the faults stage of make test of 2026-12-23, extracted core). The margin is small, so the fault's aim is still to be moved to a larger share of the noise.

## Merged contact cuts at stage 1's drains

The first drawing of the doubled stage 1 gave four KLayout errors (ct.1_b, maximum length of mcon 0.17 um) on the `o1` track. Two of the input fingers' drain columns land 5 to 10 nm from a diode's gate contact, and the two overlapping cuts formed one cut too long. Such a drain now drops its own mcon and joins the diode's contact through the li, which overlaps there.

## Stage 1 capacitor sized without the wiring

On the extracted core the step at ff_hot overshoots 5.63% with 0.5 uA of ambient and 4.54% without, against 4.3%, and the decision band at ff_hot with no ambient reads 3.82 MHz against 3.75 MHz. The schematic reads 3.97%, 3.01% and 3.70 MHz (`signoff sim signoff/honpixelreceiver.toml loop_tia response band noise --corner tt,ff_hot -j 2 --samples 0`, with and without `-D tia_layout=`, 2026-12-23). The W 8.5 L 2 capacitor was sized on the schematic to within 0.33 points of the limit, and the wiring of the stage outputs costs more than that. The old W 0.84 capacitor had been sized on the extracted core.

The response deck of that run at ff_hot with 0.5 uA of ambient was run again with ngspice, with the extracted netlist edited. With every wiring capacitor taken out it reads 3.92%, so the drawn devices match the schematic. The wiring on `o1` adds 0.69 points and the wiring on `o2` and `vout`, which stages 2 and 3 carried before as well, adds 1.19 points. The layout cannot take back that much. With the capacitor at W 6 the overshoot reads 4.62%, at W 5 it reads 4.24%, and at W 5 the band deck at ff_hot with no ambient reads 3.72 MHz. The capacitor is now W 4 L 2, sized on the extracted core with some room: the step at ff_hot overshoots 3.84% with 0.5 uA of ambient, the band reads 3.05 to 3.70 MHz over the four corners and both ambients, and the TIA margin 63.6 deg at ff_hot (`signoff sim` of the response, band and loop_tia benches, 2026-12-23, extracted core).

## The pd wire after stage 1 was doubled (open)

`pd` is 1.3 um longer than before (12.0 um of metal 1 and a 3.9 um metal 2 strap, against 9.5 and 5.1 um) and carries 4.95 fF of wiring against 3.6 fF. Eight gates at the fingers' shared pitch span 9.0 um of track, and the sink's drain lies 2.6 um beyond the first input gate because a dummy sits between them. The strap is shorter since the gates are now contacted from below. A sink tucked under the row's left dummy would save about 2 um of track, but only if stage 1's sources reached `vss` through a metal bar above the row, so it was not drawn. See TIA core layout, The pd wire.

## Noise at pd beyond the transimpedance's band

After the decision filter, the quiet rail and the doubled stage 1, the model comparison read 0.172 at tt (93 chip errors in 1,600 at 7.64 nA, against the model's 1e-2), and at ss_hot and ff_hot `rxd` no longer followed the chips at all (correlation 0.50 and 0.59) (make test of 2026-12-23, extracted core). The same signals without noise are received with no error.

The first tt transient was run again outside CI with `ngspice -b` on copies of its deck that also save `outp` and `outn`: once as in the bench, once with the noise off, once with the noise at half its amplitude, and once with the same seed's noise drawn only up to 20 MHz. The decision less the noiseless one is the noise at the decision.

| Run (tt, 400 chips, 7.64 nA) | Noise at the decision | Chip errors |
| --- | ---: | ---: |
| noise to 100 MHz, as in the bench | 17.7 mV | 24 |
| the same at half amplitude | 8.8 mV | 2 |
| noise to 20 MHz | 12.7 mV | 2 |
| .noise at the decision, 1 kHz to 200 MHz | 12.9 mV | |

At half amplitude and below 20 MHz the transient gives what .noise gives. At full amplitude it gives 37% more, in every band below 20 MHz and most of all below 3 MHz (6.7 against 2.6 mV from 0.1 to 1 MHz, 9.1 against 4.9 mV from 1 to 3 MHz). The series to 100 MHz carries 2.6 uA rms at tt and 6.9 uA at ss_hot, almost all of it above 30 MHz. There the later stages' noise is referred back through a gain that has fallen by orders of magnitude, so the input density mirrors the falling gain, and a current of microamperes at `pd` drives the TIA and the post amplifier out of their linear range. No device of the pixel makes that current at `pd`. The filter had narrowed the band at the decision, so the referred density above 30 MHz had grown.

Fix: the series stops at 30 MHz, where the transimpedance has fallen. The comparison checks that at least 99% of the noise that the comparator follows (the noise at the decision through the model's comparator pole) lies below that edge; at the four corners 99.85 to 99.94% does. The ratio then reads 1.067 at tt (15 errors), 1.6 at ss_cold (10), 1.333 at ss_hot (12) and 0.8 at ff_hot (20) (`signoff sim signoff/honpixelreceiver.toml model_compare` at each corner, 2026-12-24, extracted core).

## Offset loop start-up at hot fs and ff crossings

The crossings record read `trim_settle_us` of 27.90 us at fs, 1.62 V, 125 C, 24.47 us at fs, 1.98 V, 125 C, 27.41 us at ff, 1.62 V, 125 C with resistors and capacitors low, and 25.86 us at ff, 1.62 V, 125 C with resistors and capacitors high, against 10 us (make crossings of 2026-12-23, extracted core). The trim does not travel far there. At fs, 1.62 V, 125 C it comes within 5 mV of its final value (0.678 V) by about 6 us and stays within -5.3 and +1.6 mV of it, except for spikes of up to 8.7 mV at 20 to 22 us and at 28 us.

The start-up deck of that crossing was run again with `ngspice -b` outside CI, with `rxd`, `post_tail_gate` and the decision saved. Each spike comes at a rising edge of `rxd`, as the loop walks across the hysteresis in the dark. It is `post_tail_gate` that is kicked, by 6.5 mV, and it recovers in about 200 ns; the trim follows it through the trim capacitor. The trim against `post_tail_gate` moves by under 0.5 mV at those edges and stays within -5.7 and +0.8 mV of its value at the end of the run from 6 us on. The fixed sink's gate is `post_tail_gate` and the trim sink's is the trim, so the kick moves both sinks and stage B's tail alike and is no offset. The bench timed a common-mode kick as acquisition.

Fix: the start-up bench also saves `post_tail_gate` and writes its operating-point value, and its post times the trim against `post_tail_gate`, within the same 6 mV. `signoff sim` of the start-up bench at the four hot fs and ff crossings then reads 0.62, 0.45, 0 and 0 us, and at the four locked corners 0 us, since the trim starts balanced against `post_tail_gate` and stays within the band (2026-12-24, extracted core). The crossings record in `doc/` was not run again and still shows the old figures. The kick of `post_tail_gate` at `rxd`'s rising edges is itself not fixed; it reaches stage B's tail for about 200 ns at each edge.

Over 20 mismatch samples at tt with no ambient, the trim timed against `post_tail_gate` settles in 0 to 23.1 us, 16 of them over 10 us (`signoff sim` of the start-up bench with `--samples 20`, 2026-12-24, extracted core), against 0.23 to 20.5 us and 12 over 10 us with the trim timed against ground before the decision filter. There the trim has to travel the untrimmed offset, and that case stays listed in signoff/pending.

## Extraction record's reception runs at points outside their rows (open)

`make extraction-compare` of 2026-12-24 wrote its record and then failed: the reception runs at tt and ff_hot exit with 1 on both netlists. Those runs set `--at isig=4e-8,1e-6 --at iamb=0,5e-7`, so signoff judges every reception row at all four points, and the row power_budget, whose own points are 40 nA at 0 and 0.5 uA, reads 86.7 uW at tt with 1 uA and 0.5 uA of ambient against its 80 uW (printout `build/extraction/extracted/tt.rx.log`, read outside CI). At its own points it reads 78.4 uW. The ss corners run at 1.62 V and stay under 80 uW there. The record's figures are complete, but it names only the exit status, not the row. This is not fixed: the record should judge no row, or run each row at its own points.
