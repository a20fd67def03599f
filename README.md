# honpixelreceiver

honpixelreceiver is one pixel of a free-space optical imaging receiver on SKY130. It turns the current of a 2 pF photodiode into a 2.5 Mb/s Manchester chip stream (`rxd`, high while light is received), and it must receive 40 nA of peak signal without error from 1.62 to 1.98 V and -40 to 125 C. A test current injector and a self-test sequencer let a production tester check the whole channel with no light.

```
                 vtia        vtia3
                  |            |
 pd o--+-----[ tia: stage 1 - stage 2 - stage 3 ]--+-- vout --[ postamp ]== outp/outn ==[ comparator ]--o rxd
 2 pF  |  |   |___ triode NMOS Rf, gate vfb ____|  |           coupled average,            hysteresis,
       |  |__ ambient sink, gate vdc ____________  |           stage A pair, stage B       two inverters
       |                                        |  |           filter, stage C
       |                                        |  |
 [ injector ]<-- test_en, test_data          [ bias ]<-- ibias
                                             mirrors, rail servo (vtia, vtia3), shunt-gate filter (vcs),
                                             Rf replica loop (vfb), canceller integrator (vdc)
```

The transimpedance amplifier has three NMOS common-source stages of gain 3, each loaded by a diode-connected PMOS shunted by a PMOS current source. Stage 1 is two copies of the stage in parallel, since its voltage noise across the 2 pF at `pd` sets the noise that rises as f squared. A triode NMOS is the feedback resistor (500 kohm at zero bias), and a MOS capacitor on the first stage's output brings the closed-loop step response to that of a maximally flat pole pair at the fastest corner, with every other corner flatter. As the output falls under light its gate-source voltage grows and its resistance drops, which compresses large signals and widens the dynamic range. Rf compresses only one way. Once the canceller has taken up a long stream's mean, each dark chip draws current out of `pd`, and Rf, whose gate-source voltage is then set from `pd`'s side, saturates near 0.1 uA at ss_cold. A PMOS swing clamp beside it takes that current once `vout` is about 0.2 V above `pd`. Its gate sits a replica's Vsg under `vstar`, and its own n-well on vdd keeps it off at zero bias, most of all when hot. A replica loop sets its gate so that a matched copy equals a res_xhigh_po resistor. Each stage's diode carries half the stage current, so its gain and pole hold over mismatch. The stages run from local rails (`vtia`, `vtia3`) that a servo sets so that a replica stage, an instance of the TIA's own stage, carries the planned current. The rails hold 57 and 34 pF of reservoir, which keeps the servo's crossover under the band, so the servo and its reference hardly move stage 1's output. A slow canceller sinks the ambient current at `pd`. Stage 3 has its own rail but takes its shunt gate from `vtia`, so that when a light burst drags `vtia3` down its diode keeps its current.

The post amplifier compares `vout` with its own 2 us average. The average is held on the MIM capacitor that couples `vout` to stage A, a pseudo-differential pair, so both of the pair's gates stay at `vstar` in overload. Stage B, a tailed pair that limits both edges alike in overload, sets the decision band of 3.0 to 3.75 MHz. Each of its outputs is a diode in weak inversion carrying the whole side current beside a MOS capacitor, so the pole falls as 1/T when hot, where Rf falls and the TIA widens. Stage C, a tailed pair of gain 5, then drives the comparator. An offset loop integrates the chips' duty onto the gate of a trim sink on stage A's second side, against a matched sink on the tail bias, and holds the duty of the DC-balanced Manchester chips at one half, which nulls the offset of the whole chain including the comparator. Its capacitor returns to that bias, so the trim rises with it at power-up and stage A starts balanced. In the dark the loop walks the threshold across the comparator's window, so `rxd` toggles slowly when no light is received. A comparator with cross-coupled hysteresis drives `rxd`.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 1 uA reference current, sunk by the pixel |
| pd | in | photodiode anode (the photocurrent flows into the pixel) |
| test_en, test_data | in | injector enable and chip data, CMOS levels |
| rxd | out | received chips, high for light |

## Results

Every figure below is from one `make test` of 2026-12-25, which runs `signoff run` on both configurations, unless the row names another run. Every bench simulates the TIA core extracted from its layout (capacitance only) and the other blocks' schematic netlists, with junction areas, estimated wire loads between the blocks and res_xhigh_po's temperature coefficient restored. The From column says so for each row. The model's rows come from the model bench, whose parameters are simulated on the same extracted core. The typical corner is tt, 1.8 V, 27 C. The worst column covers tt, ss_cold, ss_hot and ff_hot.

| Row | Limit | tt | Worst | From | Status |
| --- | --- | --- | --- | --- | --- |
| Bit errors in 64, 40 nA, 0 and 0.5 uA ambient | 0 | 0 | 0 | extracted core | met |
| Bit errors in 64, 1 uA overload | 0 | 0 | 0 | extracted core | met |
| Half-bit width distortion at 1 uA, first packet after the dark | 20% | 8.99% | 15.88% (ss_cold) | extracted core | met |
| Bit errors in 64, 1 uA packet 20, 30 and 40 us after a 600 us stream, 0 and 0.5 uA ambient (`.ci/run` of 34d1190, 2026-12-26) | 0 | 0 | 0 | extracted core | met |
| Half-bit width distortion at 1 uA, packet 20, 30 and 40 us after a 600 us stream, 0 and 0.5 uA ambient (`.ci/run` of 34d1190, 2026-12-26) | 20% | 9.28% | 18.57% (ss_cold, 40 us, no ambient) | extracted core | met |
| Bit errors, 40 nA, 0 and 0.5 uA ambient, 20 mismatch samples at tt (40 runs) | 0 | 0 | | extracted core | met |
| Power, 40 nA, 0 and 0.5 uA ambient | 100 uW | 79.4 uW | | extracted core | met |
| Power budget beside the signal detect, 40 nA, 0 and 0.5 uA ambient | 80 uW | 79.4 uW | | extracted core | met |
| Input noise, 100 kHz to 5 MHz | 4 nA rms | 1.53 nA | 1.96 nA (ss_hot) | extracted core | met |
| Noise at the decision, referred to the input, worst ambient | 2.3 nA rms | 2.36 nA | 2.98 nA (ff_hot) | model, from the extracted core | not met |
| Rail servo, reference and zero resistor, input noise in band | 0.8 nA rms | 0.63 nA | 0.73 nA (ss_cold) | model, from the extracted core | met |
| Decision band, 0 and 0.5 uA ambient | 3.0 to 3.75 MHz | 3.56 to 3.64 MHz | 3.05 MHz (ss_hot), 3.70 MHz (ff_hot) | extracted core | met |
| Phase margin, TIA loop | 50 deg | 69.0 deg | 63.8 deg (ff_hot) | extracted core | met |
| Phase margin, TIA loop, 100 mismatch samples at tt and ss_hot | 50 deg | 59.6 deg (sample 68) | 59.6 deg (tt, sample 68) | extracted core | met |
| Phase margin, TIA loop at the bias a 1 uA burst leaves | 50 deg | 64.9 deg | 64.3 deg (ff_hot) | extracted core | met |
| Width error of the first dark chip after a 400 ns light run at 1 uA | 20% | 9.0% | 15.5% (ss_cold) | extracted core | met |
| TIA step overshoot, 40 nA, 0 and 0.5 uA ambient | 4.3% | 1.7% | 3.8% (ff_hot, 0.5 uA ambient) | extracted core | met |
| Phase margin, Rf replica loop | 50 deg | 82.4 deg | 55.2 deg (ss_cold) | extracted core | met |
| Phase margin, rail servo | 50 deg | 75.3 deg | 69.5 deg (ff_hot) | extracted core | met |
| Phase margin, ambient canceller | 50 deg | 89.8 deg | 89.7 deg (ss_cold) | extracted core | met |
| Start-up after a 1 us supply ramp, dark | 10 us | 5.6 us | 6.3 us (ff_hot) | extracted core | met |
| Start-up after a 1 us supply ramp, 0.5 uA ambient | 10 us | not measured | not measured at every corner | extracted core | not met |
| Offset trim settled after a 1 us supply ramp, within 6 mV of its value against post_tail_gate | 10 us | 0 us | 0 us | extracted core | met |
| Self-test pass, no light | 1 | 1 | 1 | extracted core and RTL | met |
| TIA core: DRC errors (KLayout deck, Magic's full rules) | 0 | 0 | | layout | met |
| TIA core: LVS (`signoff run signoff/tia.toml` of 2026-12-25) | match | 37 devices, 12 ports | | layout | met |
| TIA core: input noise, own configuration | 4 nA rms | 1.53 nA | 1.96 nA (ss_hot) | extracted core | met |
| Sequencer bench failures | 0 | 0 | | RTL | met |
| Sequencer reset unknowns | 0 | 0 | | RTL | met |
| Routed sequencer, worst setup slack | 0 ns | 4.13 ns | | routed netlist | met |
| Routed sequencer, worst hold slack | 0 ns | 0.24 ns | | routed netlist | met |
| Routed sequencer, routing DRC violations | 0 | 0 | | routed layout | met |
| Model noise against .noise, 100 kHz to 4.73 MHz | 20% | 0.19% | 3.4% (ss_cold) | model, from the extracted core | met |
| Model noise against .noise at 0.5 uA ambient | 20% | 0.19% | 2.5% (ss_cold) | model, from the extracted core | met |
| Model chip error rate over the transistors', at the model's 1e-2, 1,600 chips | 0.33 to 3 | 1.14 (7.78 nA) | 2.00 (ss_hot, 8.73 nA), 0.70 (ff_hot, 10.11 nA) | model against a transient of the extracted core | met |
| Stretch: post-amplifier offset at the TIA output, 3 sigma, offset loop settled | 3 mV | 0.50 mV | | extracted core | met |
| Stretch: the same with the offset loop held at its power-up value | 3 mV | 12.6 mV | | extracted core | not met |
| Stretch: model sensitivity at BER 1e-6, pixel at 3 sigma of offset | 30 nA | 24.6 nA | 29.0 nA (ff_hot) | model, from the extracted core | met |
| Stretch: bit errors at 4 uA | 0 | 53 | 63 (ss_hot) | extracted core | not met |

The stream rows run the stream bench once at each corner and ambient. It simulates the 1 uA stream once, pauses it 0.1 us before the 1,500th bit ends, and forks the simulation there for each gap. The three forks run side by side, and each row's figure is the worst of its three packets. The figures in the two stream rows above come from `.ci/run` on a fresh clone of 34d1190 (2026-12-26, extracted core). They lie within 0.04 points of the make test of 2026-12-25, which ran each gap from power-up with the same chips.

Longer streams run outside CI with `make stream-length`, which carries the same bench on to 3,000 and 6,000 bits at ss_cold with no ambient. A 1,200 us stream alone takes longer to simulate than CI's two hours. At ss_cold the packet reads no worse after 1,200 us than after 600 us (17.77% against 18.57% at 40 us, no ambient), although the offset trim walks on for as long as the stream lasts. After 6,000 bits it reads 16.26%, 17.30% and 17.77% at 30, 35 and 40 us against 16.19%, 17.25% and 17.77% after 3,000 bits, with 0 bit errors. These figures come from `signoff sim` of 2026-12-25 and 2026-12-26 with one run from power-up for each gap (extracted core); the same runs after 3,000 bits read at most 17.11% with 0.5 uA of ambient at ss_cold, and 6.70%, 7.13% and 3.70% at tt, ss_hot and ff_hot (40 us, no ambient). The present bench run on to 3,000 bits at ss_cold with no ambient reads 16.18%, 17.25% and 17.77% after them, with 0 bit errors (`signoff sim` with `--at longest=3000`, 2026-12-26, extracted core). See Design failures, Packet after a stream twice as long, and Stream rows past CI's two hours.

A weak packet soon after a strong stream is lost. After the stream rows' 600 us stream of 1 uA chips, a 40 nA packet 20 or 30 us later is not received at tt or ss_cold, while one 100 us later reads 0 bit errors (runs outside CI of a copy of the stream bench with 40 nA packets, no ambient, 2026-12-26, extracted core). The offset trim needs that long to walk back into its range. See Design failures, Weak packet after a strong stream.

The start-up rows ramp vdd and the reference from zero in 1 us. After a slower ramp, such as 100 us, the offset trim settles later than 10 us after vdd reaches 90% at every locked corner, and a packet sent 10 us after that point fails at ss_hot.

The noise at the decision is the noise that the comparator sees, the input noise row's density carried through the TIA's and the decision filter's own band instead of 100 kHz to 5 MHz, with the ambient's shot noise and the sink's noise at 0.5 uA. Through the comparator's pole it reads 1.94 nA at tt and 2.33 nA at ff_hot, which sets the model's sensitivity.

Every figure of that sign-off run, tagged by what was simulated, is in `doc/datasheet.md` with its plots, made by `make datasheet`. The rows on mismatch, the drooped bias, the first dark chip and the step overshoot are the project's own, in `signoff/honpixelreceiver.toml`. The runs outside CI are recorded in `doc/`: the schematic and extracted core side by side (`make extraction-compare`), the crossings of the ranges (`make crossings`), the input noise by device (`make noise-devices`) and the reception bench over 100 mismatch samples.

Rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI prints. The design failures met so far, each with its cause and fix, are kept in the design failures notes under `doc/`, beside the design review of the plan.

## The model

The Python model turns the input noise, the residual offset, the comparator's static window and delay, the pattern's wander and intersymbol interference and Rf's compression into a bit error rate, with every parameter simulated at the same corner (see The model under `doc/`). The chip error rate of a long transient at every locked corner, with a seeded noise current at `pd` shaped from the .noise density up to 30 MHz, is the figure on which the model and the transistors are compared. ngspice's devices are silent in a transient, so that noise is an estimate from .noise. In the `make test` of 2026-12-25 the model put a chip error rate of 1e-2 at 7.78 nA at tt, 6.51 nA at ss_cold, 8.73 nA at ss_hot and 10.11 nA at ff_hot, and the transistors gave 14, 11, 8 and 23 errors in 1,600 chips there, ratios of 1.14, 1.45, 2.00 and 0.70 (see Model comparison under `doc/`).

## Layout

The TIA core is drawn by `layout/tia.py` with gdstk, 27.7 by 33.3 um. `signoff/tia.toml` judges it alone: DRC, LVS, extraction and its input noise row. The sign-off configuration takes the same drawing through `layout`, so every whole-pixel bench simulates the extracted core. The floorplan and the comparison with the schematic are described in `doc/layout.md`.

![TIA core](doc/tia_layout.png)

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also uses ngspice 45 (with d_cosim), Verilator 5, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts with the sky130hd platform, Magic, netgen and KLayout (which `signoff` runs for DRC, LVS and extraction), the sky130A kit in `$PDK_ROOT`, and Python 3.11 with numpy, pytest, gdstk and matplotlib (for the datasheet's plots). The layout picture is drawn with the klayout module of `$PYTHON_EXE`. `.ci/run` installs the Python packages and checks that the tools are present.

## Use

| Command | What it does |
| --- | --- |
| `make netlists` | builds the simulation netlists in `build/netlists/`, with res_xhigh_po's temperature coefficient restored |
| `make typ` | whole channel at tt: bit errors, width distortion, latency and power at 40 nA, 0 and 0.5 uA ambient |
| `make corners` | the same at tt, ss_cold, ss_hot and ff_hot |
| `make mismatch` | the reception bench at tt with the 20 fixed-seed mismatch samples |
| `make selftest` | whole pixel in ngspice with the sequencer co-simulated through d_cosim and Verilator |
| `make test` | unit tests, then `signoff run` of `signoff/tia.toml` and of the whole configuration, then the pending list |
| `make layout` | draws the TIA core, extracts it, and runs the sign-off of the drawn core and then of the whole pixel on it |
| `make gds`, `make extract`, `make layout-plot` | the TIA core's GDS in `build/gds/`, its extraction in `build/extracted/`, and `doc/tia_layout.png` |
| `make extraction-compare` | noise, loops and reception on the TIA schematic and on the extracted core at the four corners, recorded in `doc/extraction.md` |
| `make gmid` | rebuilds the gm/ID tables in `gmid/` from ngspice sweeps |
| `make cosim` | builds the sequencer's d_cosim library from source |
| `make logic-bench`, `make logic-reset` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with slack at a slow and a fast corner |
| `make crossings` | each block's shortest bench and the reception bench at the crossings of the ranges, outside CI, recorded in `doc/crossings.md` |
| `make noise-devices` | the input noise split by device at the four locked corners (TIA schematic), recorded in `doc/noise.md` |
| `make stream-length` | the stream bench at ss_cold with no ambient, run on to 6,000 bits: the packets after 1,500, 3,000 and 6,000 bits, outside CI, logged in `build/stream-length/` |
| `make datasheet` | after `make test`: every figure of the last sign-off runs in `doc/datasheet.md`, by row and corner and tagged by what was simulated, with its plots in `doc/datasheet/` |
| `python3 -m honpixelreceiver.model ber --signal 40e-9 --ambient 0.5e-6 [--corner ss_hot]` | the model's bit error rate of a pixel at 3 sigma of offset, after running the model bench at that corner (about a minute) |
| `python3 -m honpixelreceiver.model curve [--corner C] [--ambient A]` | the same against the signal, 5 nA to 4 uA |

`python3 -m honpixelreceiver.gmid lookup nfet_01v8_lvt --l 1 --corner tt --gmid 15` reads the sizing tables. Inside the bench model_compare, `python3 -m honpixelreceiver.compare --signal 16e-9` runs the transistor half of the comparison alone at a given signal.

## Files

| Folder | Contents |
| --- | --- |
| `layout/` | the TIA core's drawing script and the script that renders its picture |
| `circuits/` | one SPICE subcircuit per block (bias, tia, postamp, comparator, injector), `tia_stage.spice` (the TIA's stage, which the bias replica also uses) and `pixel.spice`, which joins them |
| `benches/` | ngspice decks: rx, noise, trip, the four loop benches, droop, response, startup, selftest, noise_devices (outside CI), and in `benches/model/` the decks that the model bench fills in |
| `honpixelreceiver/` | Python package: the model (`model/`), the transistor half of its comparison (shaped noise, chip error count, long transient), the datasheet and its plots, the posts that read the reception, loop, droop and start-up benches' waveforms, the simulation netlists' generator, the records of the crossings, the noise by device and the schematic against the extracted core, and the gm/ID tables' generator and lookup |
| `gmid/` | generated gm/ID tables with their description |
| `rtl/`, `tb/` | the self-test sequencer, its d_cosim wrapper, its benches |
| `flow/` | OpenROAD flow configuration, constraints and the timing script for the sequencer |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `crossings/`, `noise/` | configurations for the runs outside CI, which include the sign-off configuration |
| `tests/` | unit tests; `tests/cases/` holds inputs written by the project, `tests/faults/` the planted faults' patches |
| `doc/` | design review, failure notes, how the benches are simulated, the layout, the schematic and extracted core side by side, the crossings, the noise by device, the mismatch run, the model and its comparison with the transistors, the datasheet |
