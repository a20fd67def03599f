# Model comparison: the transistor run

The model's chip error rate is held against that of the transistors on one figure, at tt and zero ambient. The transistor side is a long transient of the whole pixel with a random Manchester chip stream at `pd` and a noise current added to it. ngspice devices make no noise in a transient, and trnoise cannot be seeded, so the noise is a seeded series drawn from the density that .noise gives at the same corner and written to a file that ngspice reads. `python3 -m honpixelreceiver.compare --signal 16e-9` runs it inside the `model_compare` command bench, which lists every block in `cell`, so the decks include `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `circuits/pixel.spice` and simulate the extracted TIA core with the other blocks' simulation netlists. The circuit around the pixel is that of the reception bench (2 pF at `pd`, 1 uA into `ibias`, 5 fF on `rxd`, 5 ns edges on the signal).

It prints these figures.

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

The comparator's own input pair adds next to nothing. The noise deck run once by hand at tt with its output at the comparator's internal nodes (`x` less `y`) refers the same input density as at the decision, within 0.3% below 30 MHz, so the decision is taken at `outp` and `outn`, whose operating point is not that of a latched stage.

The input-referred density falls to about 0.4 pA/sqrt(Hz) near 300 kHz and then rises as f squared and faster, to 3 pA/sqrt(Hz) at 10 MHz and 82 pA/sqrt(Hz) at 100 MHz. The chain cuts off that rise, so 98% of the noise power at the decision lies below 30 MHz. A white current with the same power at the decision would put 22% of it below 1 MHz, against 2.9% with the density that .noise gives.

## Shaped noise

`honpixelreceiver/shaped_noise.py` draws white Gaussian noise from a fixed seed, takes its FFT, scales each bin to the density (interpolated on log-log axes) and transforms it back. The series has 2 ns steps and carries the density up to 100 MHz, and nothing above. The deck checks that at least 99% of the noise at the decision lies below that edge. ngspice draws straight lines between the points, which lowers the power near the band edge by sinc^4, so each bin is raised by 1/sinc^2 of its frequency and step. The first 0.5 us of the series fade in, so the operating point sees no noise. The injected current is large (about 370 nA rms at tt), but almost all of it lies between 30 and 100 MHz, where the 2 pF at `pd` takes it.

The series reaches ngspice through an XSPICE filesource that drives a voltage in nA, and a VCCS puts it into `pd`. An inline PWL source was tried first. It sets a breakpoint at every point, and 100,000 points cost 78 s on a lone RC network against 0.4 s for the file. The transient steps at most 1 ns.

## Chips and their count

Each run has its own folder, chip stream and noise series, with seeds fixed by the run's number. A stream is 2 us of dark, 24 bits of alternating preamble and then random bits, each as two 200 ns Manchester chips, so every bit is one light and one dark chip. The preamble is 8 bits longer than the reception bench's, because the post amplifier's average and the canceller still leave a few ns of skew on `rxd` until about 10 us. The 48 preamble chips are not judged. 1,600 chips are split over 4 runs of 400 judged chips, about 88 us each.

`honpixelreceiver/chip_errors.py` finds the latency by correlating `rxd` (as +1 and -1 about half the supply) with the sent chips over lags of 0 to 400 ns in 1 ns steps, and samples `rxd` at the centre of each chip plus that lag. The correlation must reach 0.65. A Manchester stream one chip off correlates at -0.5 with the chips, and an inverted one at +0.5, so a weaker peak means that `rxd` does not follow the chips. An `rxd` whose strongest correlation is negative is reported as inverted, and a peak at either end of the search is reported as a latency outside it.

Any ngspice error, a missing output file, an operating point more than 50 mV off balance in the noise deck or a waveform too short for the chips fails the command with a non-zero exit.

## Results at tt

Each line is from one `python3 -m honpixelreceiver.compare --signal S --parallel 2` in the `model_compare` bench's tt folder of 2026-12-23, with the extracted TIA core and the same seeds, so all signals see the same noise. The line at 16 nA is the bench itself (`signoff sim signoff/honpixelreceiver.toml model_compare --corner tt --samples 0`). None comes from the model.

| Peak signal | Errors | Light read dark | Dark read light | Chips | Chip error rate |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 14 nA | 29 | 12 | 17 | 1,600 | 1.8e-2 |
| 16 nA | 21 | 8 | 13 | 1,600 | 1.3e-2 |
| 18 nA | 8 | 3 | 5 | 1,600 | 5.0e-3 |

With 1,600 chips near a rate of 1e-2 the count has a spread of about 25%. The latency is 75 to 77 ns. A run at 16 nA takes about 350 s of CPU in all, and 3 minutes with two runs at a time. With all four at once it should take about 1.5 minutes.
