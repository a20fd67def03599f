# Model comparison

The model's chip error rate is held against that of the transistors at every locked corner, at zero ambient. The locked row model_compare takes tt and the project's row model_compare_corners takes ss_cold, ss_hot and ff_hot, both with a ratio of 0.33 to 3. At each corner the bench picks the signal at which the model puts the nominal pixel's mean chip error rate at 1e-2 and counts the transistors' chip errors there over 1,600 judged chips.

The transistor side is a long transient of the whole pixel with a random Manchester chip stream at `pd` and a noise current added to it. ngspice devices make no noise in a transient, and trnoise cannot be seeded, so the noise is a seeded series drawn from the density that .noise gives at the same corner and written to a file that ngspice reads. `python3 -m honpixelreceiver.compare --signal 16e-9` runs it inside the `model_compare` command bench, which lists every block in `cell`, so the decks include `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `circuits/pixel.spice` and simulate the extracted TIA core with the other blocks' simulation netlists. The circuit around the pixel is that of the reception bench (2 pF at `pd`, 1 uA into `ibias`, 5 fF on `rxd`, 5 ns edges on the signal).

The bench (`python3 -m honpixelreceiver.model compare`) prints these figures.

| Figure | Meaning |
| --- | --- |
| `signal_na` | peak signal at which the model puts the chip error rate at 1e-2 |
| `model_rate` | the model's chip error rate there |
| `model_sigma_na`, `comparator_tau_ns` | the model's noise through the comparator's pole, and that pole's time constant |
| `errors`, `chips`, `transistor_rate` | the transistors' chip errors, the chips judged and their ratio |
| `rate_ratio` | model rate over transistor rate |

A count of zero errors, or fewer than 1,600 judged chips, fails the bench instead of printing a ratio.

The transistor half alone prints these figures.

| Figure | Meaning |
| --- | --- |
| `errors` | chips read wrong, over all runs |
| `chips` | chips judged, at least 1,600 |
| `transistor_rate` | errors over chips |
| `light_errors`, `dark_errors` | light chips read dark, and dark chips read light |
| `latency_ns` | mean delay of `rxd` behind the light, from the correlation |
| `decision_noise_na` | input noise from 100 kHz to 5 MHz, referred from the decision |
| `injected_rms_na` | rms of the noise current at `pd` |

## Noise at the decision

The noise deck runs .noise from 1 kHz to 200 MHz at the post amplifier's differential output (`outp` less `outn` inside the pixel), which is what the comparator decides on, and refers it to a current source at `pd`. The density therefore counts the post amplifier's noise as well as the TIA's. The noise bench refers its noise at `vout` instead. From 100 kHz to 5 MHz the two agree closely (2.545 nA referred from the decision, 2.46 nA in the noise bench at `vout`). Above 10 MHz the density at the decision climbs faster, because the post amplifier narrows the band.

The comparator's own input pair adds next to nothing. The noise deck, run at tt with its output moved to the comparator's internal nodes (`x` less `y`), refers the same input density as at the decision, within 0.3% below 30 MHz, so the decision is taken at `outp` and `outn`, whose operating point is not that of a latched stage. The comparator does filter that noise, though, which the model takes as a pole (see The comparator's share below).

The input-referred density falls to about 0.4 pA/sqrt(Hz) near 300 kHz and then rises as f squared and faster. The chain cuts off that rise; at tt 98.7% of the noise power at the decision lies below 30 MHz, and 99.94% of what the comparator follows. A white current with the same power at the decision would put 23% of it below 1 MHz, against 5.3% with the density that .noise gives (the tt noise deck of the comparison of 2026-12-24, extracted core).

## Shaped noise

`honpixelreceiver/shaped_noise.py` draws white Gaussian noise from a fixed seed, takes its FFT, scales each bin to the density (interpolated on log-log axes) and transforms it back. The series has 2 ns steps and carries the density up to 30 MHz, and nothing above. Above about 30 MHz the transimpedance has fallen, and the input-referred density only mirrors the falling gain of the later stages: drawn to 100 MHz, the series carried 2.6 uA rms at tt and 6.9 uA at ss_hot, which no device of the pixel makes at `pd`, and its mixing products in the TIA and the post amplifier raised the noise at the decision by a third, most of all below 3 MHz (see Design failures, Noise at pd beyond the transimpedance's band). The deck checks that at least 99% of the noise that the comparator follows, the noise at the decision through the model's comparator pole, lies below 30 MHz; at the four corners 99.85 to 99.94% does. ngspice draws straight lines between the points, which lowers the power near the band edge by sinc^4, so each bin is raised by 1/sinc^2 of its frequency and step. The first 0.5 us of the series fade in, so the operating point sees no noise. The injected current is about 24 nA rms at tt and 41 nA at ss_hot and ff_hot.

The series reaches ngspice through an XSPICE filesource that drives a voltage in nA, and a VCCS puts it into `pd`. An inline PWL source was tried first. It sets a breakpoint at every point, and 100,000 points cost 78 s on a lone RC network against 0.4 s for the file. The transient steps at most 1 ns.

## Chips and their count

Each run has its own folder, chip stream and noise series, with seeds fixed by the run's number. A stream is 2 us of dark, 24 bits of alternating preamble and then random bits, each as two 200 ns Manchester chips, so every bit is one light and one dark chip. The preamble is 8 bits longer than the reception bench's, because the post amplifier's average and the canceller still leave a few ns of skew on `rxd` until about 10 us. The 48 preamble chips are not judged. 1,600 chips are split over 4 runs of 400 judged chips, about 88 us each.

`honpixelreceiver/chip_errors.py` finds the latency by correlating `rxd` (as +1 and -1 about half the supply) with the sent chips over lags of 0 to 400 ns in 1 ns steps, and samples `rxd` at the centre of each chip plus that lag. The correlation must reach 0.65. A Manchester stream one chip off correlates at -0.5 with the chips, and an inverted one at +0.5, so a weaker peak means that `rxd` does not follow the chips. An `rxd` whose strongest correlation is negative is reported as inverted, and a peak at either end of the search is reported as a latency outside it.

Any ngspice error, a missing output file, an operating point more than 50 mV off balance in the noise deck or a waveform too short for the chips fails the command with a non-zero exit.

## Results at every corner

Each line is one `signoff sim signoff/honpixelreceiver.toml model_compare --corner C --samples 0` of 2026-12-24, two corners at a time on 8 cores, with the same seeds at every corner. The transients simulate the extracted core, and the model's side is the model on the extracted core. CPU and wall time are those that the bench prints for itself, with its four transients at once.

| Corner | Signal | Model's noise | Comparator's pole | Errors in 1,600 chips | Transistor rate | Ratio | CPU | Wall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 7.64 nA | 1.53 nA | 21.5 ns | 15 | 9.4e-3 | 1.07 | 679 s | 3.2 min |
| ss_cold | 6.37 nA | 1.17 nA | 25.1 ns | 10 | 6.3e-3 | 1.60 | 683 s | 3.2 min |
| ss_hot | 8.60 nA | 1.58 nA | 30.5 ns | 12 | 7.5e-3 | 1.33 | 642 s | 3.0 min |
| ff_hot | 9.98 nA | 2.00 nA | 24.2 ns | 20 | 1.25e-2 | 0.80 | 678 s | 3.0 min |

With 1,600 chips near a rate of 1e-2 the count has a spread of about 25 to 30%. The model's signal is about half that of the design before the decision filter (15.3 nA at tt, 23.2 nA at ff_hot, with ratios of 0.80 to 1.00 then), since the filter, the quiet rail and the doubled stage 1 took the model's noise from 3.18 to 1.53 nA at tt and from 4.86 to 2.00 nA at ff_hot.

With the noise drawn to 100 MHz, as before, the same bench read 0.172 at tt (93 errors) and no ratio at ss_hot and ff_hot, where `rxd` stopped following the chips (make test of 2026-12-23). Design failures, Noise at pd beyond the transimpedance's band, gives the runs that found the cause.

## The comparator's share

This section is from the design before the decision filter. The four tt transients of the bench at 18.63 nA were run again with `ngspice -b run.sp` on copies of their decks that also save `outp` and `outn`, and once more with the signal and the filesource's `amplscale` both at a quarter. For each judged chip we read the decision (`outp` less `outn`) at its sampling instant, which is `rxd`'s lag less the comparator's 14 ns, and grouped the chips by their last six chips. The spread within the groups is the noise at that instant, and the group means are the chips' levels.

| Run (tt, 1,600 chips) | Noise at the decision | Chip level | Errors by the Q function | Decision on the wrong side | `rxd` wrong |
| --- | ---: | ---: | ---: | ---: | ---: |
| 18.63 nA, noise as in the bench | 52.8 mV | 103 mV | 40 | 11 | 4 |
| 4.66 nA, noise at a quarter | 9.5 mV | 22 mV | 16 | 9 | 0 |

At a quarter the chain is linear. The spread is what .noise gives there (9.25 mV), the levels are what the 1 nA step predicts (22.4 mV), and the spread is Gaussian (kurtosis 3.0). The decision sat on the wrong side at 9 sampling instants, and `rxd` never did, so the latch does not follow the noise that it is offered. At the bench's own signal stage B's expansion widens the spread and makes it far from Gaussian (kurtosis 4.3), so the Q function means little there. These runs are from 2026-12-23 on the extracted core.

## Results at fixed signals at tt

This section is from the design before the decision filter. Each line is from one `python3 -m honpixelreceiver.compare --signal S --parallel 2` in the `model_compare` bench's tt folder of 2026-12-23, with the extracted TIA core and the same seeds, so all signals see the same noise. None comes from the model.

| Peak signal | Errors | Light read dark | Dark read light | Chips | Chip error rate |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 14 nA | 29 | 12 | 17 | 1,600 | 1.8e-2 |
| 16 nA | 21 | 8 | 13 | 1,600 | 1.3e-2 |
| 18 nA | 8 | 3 | 5 | 1,600 | 5.0e-3 |

The latency is 75 to 77 ns.

## Run time

A comparison takes 640 to 690 s of CPU and about 3 to 3.5 minutes at each corner. The three corners of model_compare_corners add about 34 minutes of CPU to a sign-off, on 8 cores a few minutes of wall time, so both comparison rows run in CI. The make test of 2026-12-24 on this machine took the time given in the README's results.
