# The model

The transistor benches are noiseless, so they pass at every corner down to about 10 nA and
cannot say how often a pixel misses a chip at 40 nA. The Python model answers that. It turns
the pixel's input noise, the post amplifier's offset and hysteresis, the comparator's own
speed, the pattern's wander and intersymbol interference, and Rf's compression into a chip
error rate with the Q function, and every parameter comes from block simulations at the same
corner.

`python3 -m honpixelreceiver.model ber --signal 40e-9 --ambient 0.5e-6 --corner ss_hot`
prints the bit error rate of a pixel at 3 sigma of offset, and `... curve` prints it against
the signal. Both run the model bench first (`signoff sim signoff/honpixelreceiver.toml model
--corner C`, into `build/model/`), which takes about 90 s on four threads (about 300 s of CPU).

## The model bench

The bench `model` is one command bench (`python3 -m honpixelreceiver.model bench`) that
lists every block in `cell`, so it simulates the extracted TIA core with the other blocks as
schematic, exactly as the transistor benches do. At each corner it runs, in its own folder:

| Deck | At | What the model takes from it |
| --- | --- | --- |
| `benches/model/figures.sp` | 0 and 0.5 uA ambient | every device's operating point (gm, gmbs, gds, id, vdseff, cgg), the res_xhigh_po values, the kit's noise parameters, the admittance at `pd`, the transimpedance, the transfers to the comparator's input and to the post amplifier's pair, and the .noise reference |
| `benches/model/step.sp` | both ambients | the response at the comparator's input to a 1 nA step at `pd` over 40 us, the same for 2 nA, and the comparator's delay on a 20 nA step |
| `benches/model/compression.sp` | both ambients | `vout` against a DC input from -2.5 to 2.5 uA, with the canceller's gate held at its value for that ambient |
| `benches/trip.sp` | nominal and 20 fixed-seed mismatch samples | offset and hysteresis referred to the TIA output |

The admittance at `pd` is read on an open copy of the pixel. Its `vrf`, canceller gate and
`pd` follow the closed pixel's operating point through unity VCVS copies, so the copy is
biased exactly as the closed pixel while only `pd` is driven, and the admittance includes
stage 1's Miller capacitance and Rf's conductance to a held output.

The operating point leaves the comparator balanced under the free offset loop, so the figures
deck holds the loop's trim 5 mV above its settled value, which decides the comparator and
leaves the post amplifier's gain as at the balance. The two response steps hold it there as
well and go towards light, the side that the comparator is already on. The model refuses a
step in which `rxd` changes, because a comparator that switches kicks back onto `outp` and
`outn`. The delay step holds the trim 5 mV below instead, so that the step switches it.

The compression curve cannot be taken through the closed pixel, because the canceller sinks
any DC input within its range and `vout` would read flat. The open copy holds the
canceller's gate instead.

## Input noise

Every generator is taken to the gate of stage 1's input devices as a voltage `e` and then to
the input as `e Y(f)`, where `Y` is the admittance at `pd`. That is exact for a generator in
series with the input gate, whatever the loop gain, because the input current that gives the
same output has to drive the whole admittance at `pd` to `e`. Rf and the ambient sink make
their noise at `pd` itself, and the ambient adds its shot noise `2 q Iamb`.

Each transistor's channel noise is the kit's own noise equation (tnoimod 1) evaluated from
its operating point,

    S_id = 4 k T ((rnoia (gm + gmbs) + gds)^2 - (rnoib (gm + gmbs + gds))^2) / (id / vdseff)

which matches the .noise of a single device to 1%. Flicker noise is left out. The device
split of the noise bench (Input noise by device) puts it at 0.7% of the input power at tt and at
most 1.2% (ss_cold).

The stages are referred in the usual way. A stage's input devices have the sum `gm` of their
units, its output the conductance of the diodes, the shunts' gds and the inputs' gds, and its
gain is their ratio. Stage 1's loads are referred by `gm1`, stage 2's devices by `gm2 A1`,
stage 3's by `gm3 A1 A2`.

The rail servo is solved as a small network at each frequency. The pass gates' node has the
OTA's output conductance, the pass gates' capacitance and the compensation branch (its
resistor in series with the MOS capacitor). `vtia` and `vtia3` each have their reservoir
(every MOS capacitor with its gate on that rail and its channel on ground), the pass device's
transconductance from the gate and the tie between them. The loop closes through the replica,
whose `vstar` follows `vtia` by `k = g_up / g_star`, where the shunt generator's unit at
`vstar` gives a negative conductance of about half the input units' gm. The OTA's mirror has
its own pole. The OTA's devices (its tail is every device with its drain on the tail node),
the compensation resistor, the pass devices, the replica and the reference chain (ibias, pbias
and vref, each generator with its effect on both `vstar` and `vref`) are sources in this
network. Each rail voltage reaches stage 1's gate as the stages' outputs follow the rail
(`-c1/A1 + c2/(A1 A2) - c3/(A1 A2 A3)`, with stage 3's shunt seeing `vtia3 - vtia` because
its gate is made against `vtia`). The
bench prints the in-band sum of whatever terms this network gives as `rail_noise_na`.

The model assumes that the shunt gates follow `vtia` above the 80 kHz corner of their filter,
so that a rail step moves a shunt's current only through its gds. The planted fault
`shunt_filter_on_ground` returns that filter's capacitor to ground, which breaks the
assumption, and the model and .noise then part by more than the specification's 20%.

### The canceller's sink

At zero ambient the sink is off and its term reads nothing. With ambient it carries the
ambient's whole current, and its channel noise is taken from its own operating point at that
ambient like any other device's. At 0.5 uA it is as large as the ambient's shot noise. The
sink runs at gm/ID near 13 there, and the kit's equation gives it about 1.8 times 4 k T gm,
so it makes more than a long-channel estimate of two thirds of 4 k T gm would. The model's
term agrees with ngspice's own generator for the same device. A noise-devices run at 0.5 uA
(`signoff sim noise/noise.toml noise_devices --corner tt --at iamb=0.5e-6`, 2026-12-23,
extracted core) read 0.899 nA for the sink in the noise row's band, against the model's
0.894 nA. The canceller's integrator adds 0.066 nA there, which the model leaves out.

| Corner | Sink, 0.5 uA | Ambient shot noise, 0.5 uA | Rf, 0.5 uA |
| --- | ---: | ---: | ---: |
| tt | 0.89 nA | 0.86 nA | 0.40 nA |
| ss_cold | 0.82 nA | 0.86 nA | 0.33 nA |
| ss_hot | 0.97 nA | 0.86 nA | 0.46 nA |
| ff_hot | 0.98 nA | 0.86 nA | 0.54 nA |

These are in-band terms (100 kHz to 4.73 MHz) from the model bench of the make test of
2026-12-24, with the trim sinks at W 1 (model on the extracted core).

The model is held to .noise at both ambients, in the same band. ngspice's DC current sources
make no shot noise, so the ambient's `2 q Iamb` is left out of the model's side of that
comparison (`noise_error_ambient_pct`), while the decision and the error rates keep it.

## Decision

A chip is decided at the comparator's input, so the noise that counts is the input density
weighted by the transfer to that point, `|D(f) / D(1 MHz)|^2`, integrated from 1 kHz to
200 MHz, with the post amplifier's own noise added at its pair. Signal, offset and
hysteresis are referred to the input by the same transfer at 1 MHz, the frequency at which
the trip bench refers its trip points back to the TIA output. That noise is printed as
`decision_sigma_na`.

The comparator does not follow the fastest part of that noise. Most of it lies between 3 and
20 MHz, and a latch near its trip point needs an overdrive held for a while before it turns.
We take the comparator as one pole whose time constant is its delay on a chip's edge, and
apply it to the noise and to the step response alike. The delay is read on a 20 nA step from
the decision's rise through zero to `rxd`'s rise through half the supply, and comes to 21.5 ns
at tt (make test of 2026-12-25). The noise after that pole is `comparator_sigma_na`, and it sets every error rate. The
evidence is in the model comparison of the design before the decision filter: at tt, with the chips and the noise of a run at
18.63 nA both at a quarter, the decision's value at the sampling instant spread by 9.5 mV about
chip levels of 22 mV, which by the Q function gives 16 errors in 1,600 chips, while `rxd`
made none (see Model comparison, The comparator's share).

The pattern's wander and intersymbol interference come from the step response. The value of
every chip of a fixed-seed random Manchester stream (1,200 bits and runs of the hardest
patterns) is the superposition of the step response at the edges before it, through the
comparator's pole, sampled 100 ns after the half-way point of that response, as the
sequencer samples each chip 100 ns after its measured start. The first 40 us are left out
while the average and the canceller settle. A chip's margin is its value on its own side of
the decision, and an ideal channel reads half the signal.

Superposition needs a step that the chain passes linearly. At ss_cold stage B leaves its
linear range within a few nA: one output's diode starves and that output runs up. 300 ns
after the step, a 10 nA step read three times the 1 nA step's response per ampere at the
decision, against 1.18 times at stage A's outputs. The step is therefore 1 nA, and a 2 nA step must give the
same response per ampere within 5% of its peak (`step_nonlinearity_pct`, 3.5% at ss_cold).
With the earlier 10 nA step the weakest chip read 152.8% of half the signal at ss_cold and
99.3% at tt. It reads 81.4% and 86.2% now.

A chip of the weakest kind is lost when the noise exceeds half the signal, compressed, less
the pattern's worst loss, the offset and half the hysteresis:

    CER = Q((S/2 (1 - loss) c(S) - |offset| - hysteresis/2) / sigma)

and a bit is lost when either of its chips is, `BER = CER (2 - CER)`. The pixel at 3 sigma
has `|mean| + 3 sigma` of the 20 mismatch samples' offset. The sensitivity is the signal at
which this BER reaches 1e-6 (`sensitivity_na`) or 1e-9 (`sensitivity_1e9_na`), the larger of
the two ambients.

For the comparison with the transistors the model gives the mean chip error rate of the
nominal pixel over the stream instead: each chip's own margin, its offset with its sign, and
the hysteresis against it when it follows a chip of the other kind and for it when it repeats
one. model.json holds that rate against the signal at zero ambient, the comparison's
condition, as `chip_rate_curve` (`signal_a`, `rate`), so that the comparison's points can be
drawn on it.

## Figures

The bench prints these figures at each corner, and writes them with the curves to model.json.

| Figure | Meaning |
| --- | --- |
| `noise_error_pct`, `noise_error_ambient_pct` | model's in-band noise against .noise at zero and 0.5 uA ambient, without shot noise (rows model_noise and model_noise_ambient) |
| `noise_model_na`, `noise_reference_na`, and the same with `_ambient` | the two sides of those comparisons |
| `rail_noise_na` | in-band noise of every term of the rail network together, zero ambient |
| `decision_sigma_na` | noise at the comparator's input, referred to the input, worst ambient |
| `comparator_sigma_na`, `comparator_tau_ns` | the same through the comparator's pole, and its time constant |
| `sensitivity_na`, `sensitivity_1e9_na` | signal for a BER of 1e-6 and 1e-9, pixel at 3 sigma of offset |
| `worst_chip_pct` | the weakest chip of the pattern, as a share of half the signal |
| `step_nonlinearity_pct` | how far the 2 nA step departs from the 1 nA one |
| `ber_40na` | BER at 40 nA, pixel at 3 sigma, worst ambient |
| `offset_3sigma_mv`, `hysteresis_mv`, `comparator_delay_ns` | from the trip bench, at the TIA output |

Each line below is from the model bench of one `make test` of 2026-12-25 (model on the
extracted core), with the decision filter, the quiet rail, stage 1 doubled, the swing clamp and
the trim sinks at W 1.5. The worst ambient is 0.5 uA at every corner.

| Corner | noise_error | noise_error_ambient | rail_noise | decision_sigma | comparator_sigma | comparator_tau | sensitivity | sensitivity_1e9 | worst_chip | ber_40na |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 0.19% | 0.19% | 0.63 nA | 2.36 nA | 1.94 nA | 21.5 ns | 24.6 nA | 30.1 nA | 84.9% | 1.3e-16 |
| ss_cold | 3.4% | 2.5% | 0.73 nA | 1.95 nA | 1.59 nA | 25.7 ns | 22.3 nA | 27.0 nA | 82.8% | 2.2e-21 |
| ss_hot | 0.60% | 0.51% | 0.66 nA | 2.44 nA | 1.92 nA | 29.9 ns | 26.8 nA | 32.7 nA | 78.9% | 3.0e-14 |
| ff_hot | 0.95% | 0.79% | 0.59 nA | 2.98 nA | 2.33 nA | 24.3 ns | 29.0 nA | 36.1 nA | 79.8% | 1.2e-11 |

Before the decision filter, the quiet rail and the doubled stage 1, one `signoff sim
signoff/honpixelreceiver.toml model --corner C -j 1` at each corner of 2026-12-23 read:

| Corner | noise_error | noise_error_ambient | rail_noise | decision_sigma | comparator_sigma | comparator_tau | sensitivity | sensitivity_1e9 | worst_chip | ber_40na |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 5.4% | 5.1% | 1.84 nA | 4.27 nA | 3.53 nA | 15.7 ns | 42.5 nA | 52.5 nA | 86.2% | 4.6e-6 |
| ss_cold | 0.03% | 0.33% | 2.10 nA | 3.24 nA | 2.82 nA | 15.7 ns | 36.9 nA | 45.4 nA | 81.4% | 9.5e-8 |
| ss_hot | 8.0% | 7.6% | 1.89 nA | 4.46 nA | 3.59 nA | 19.4 ns | 45.2 nA | 55.6 nA | 84.1% | 1.9e-5 |
| ff_hot | 6.9% | 6.3% | 1.62 nA | 6.93 nA | 5.10 nA | 17.1 ns | 58.4 nA | 72.8 nA | 85.8% | 8.2e-4 |

Before the linear step and the comparator's pole the bench read a sensitivity of 44.2, 22.4, 51.2 and 82.1 nA at the four
corners. The linear step costs margin at every corner, most at ss_cold, where the sensitivity
went from 22.4 to 36.9 nA. The comparator's pole gives back most where the noise reaches the
highest frequencies, at ff_hot (82.1 to 58.4 nA).
