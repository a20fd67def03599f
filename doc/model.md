# The model

The transistor benches are noiseless, so they pass at every corner down to about 10 nA and
cannot say how often a pixel misses a chip at 40 nA. The Python model answers that. It turns
the pixel's input noise, the post amplifier's offset and hysteresis, the pattern's wander and
intersymbol interference, and Rf's compression into a chip error rate with the Q function,
and every parameter comes from block simulations at the same corner.

`python3 -m honpixelreceiver.model ber --signal 40e-9 --ambient 0.5e-6 --corner ss_hot`
prints the bit error rate of a pixel at 3 sigma of offset, and `... curve` prints it against
the signal. Both run the model bench first (`signoff sim signoff/honpixelreceiver.toml model
--corner C`, into `build/model/`), which takes about 40 s on four threads.

## The model bench

The bench `model` is one command bench (`python3 -m honpixelreceiver.model bench`) that
lists every block in `cell`, so it simulates the extracted TIA core with the other blocks as
schematic, exactly as the transistor benches do. At each corner it runs, in its own folder:

| Deck | At | What the model takes from it |
| --- | --- | --- |
| `benches/model/figures.sp` | 0 and 0.5 uA ambient | every device's operating point (gm, gmbs, gds, id, vdseff, cgg), the res_xhigh_po values, the kit's noise parameters, the admittance at `pd`, the transimpedance, the transfers to the comparator's input and to the post amplifier's pair, and the .noise reference |
| `benches/model/step.sp` | both ambients | the response at the comparator's input to a 10 nA step at `pd`, over 40 us |
| `benches/model/compression.sp` | both ambients | `vout` against a DC input from -2.5 to 2.5 uA, with the canceller's gate held at its value for that ambient |
| `benches/trip.sp` | nominal and 20 fixed-seed mismatch samples | offset and hysteresis referred to the TIA output |

The admittance at `pd` is read on an open copy of the pixel. Its `vrf`, canceller gate and
`pd` follow the closed pixel's operating point through unity VCVS copies, so the copy is
biased exactly as the closed pixel while only `pd` is driven, and the admittance includes
stage 1's Miller capacitance and Rf's conductance to a held output.

The operating point leaves the comparator balanced under the free offset loop, so the figures deck holds the loop's trim 5 mV above its settled value, which decides the comparator and leaves the post amplifier's gain as at the balance. The step deck holds it at the settled value, where the chips' duty keeps it.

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
split of the noise bench (`doc/noise.md`) puts it at 0.7% of the input power at tt and at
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
its gate is made against `vtia`).

The model assumes that the shunt gates follow `vtia` above the 80 kHz corner of their filter,
so that a rail step moves a shunt's current only through its gds. The planted fault
`shunt_filter_on_ground` returns that filter's capacitor to ground, which breaks the
assumption, and the model and .noise then part by more than the specification's 20%.

## Decision

A chip is decided at the comparator's input, so the noise that counts is the input density
weighted by the transfer to that point, `|D(f) / D(1 MHz)|^2`, integrated from 1 kHz to
200 MHz, with the post amplifier's own noise added at its pair. Signal, offset and
hysteresis are referred to the input by the same transfer at 1 MHz, the frequency at which
the trip bench refers its trip points back to the TIA output.

The pattern's wander and intersymbol interference come from the step response. The value of
every chip of a fixed-seed random Manchester stream (1,200 bits and runs of the hardest
patterns) is the superposition of the step response at the edges before it, sampled 100 ns
after the half-way point of the step, as the sequencer samples each chip 100 ns after its
measured start. The first 40 us are left out while the average and the canceller settle. A
chip's margin is its value on its own side of the decision, and an ideal channel reads half
the signal.

A chip of the weakest kind is lost when the noise exceeds half the signal, compressed, less
the pattern's worst loss, the offset and half the hysteresis:

    CER = Q((S/2 (1 - loss) c(S) - |offset| - hysteresis/2) / sigma)

and a bit is lost when either of its chips is, `BER = CER (2 - CER)`. The pixel at 3 sigma
has `|mean| + 3 sigma` of the 20 mismatch samples' offset. The sensitivity is the signal at
which this BER reaches 1e-6, the larger of the two ambients.

For the comparison with the transistors the model gives the mean chip error rate of the
nominal pixel over the stream instead: each chip's own margin, its offset with its sign, and
the hysteresis against it when it follows a chip of the other kind and for it when it repeats
one.
