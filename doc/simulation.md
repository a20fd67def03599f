# Simulating the benches

The benches do not simulate the block files in `circuits/` directly. `python3 -m honpixelreceiver.netlists` (or `make netlists`) writes a simulation copy of each of them to `build/netlists/`, and signoff/honpixelreceiver.toml points every cell there with `netlist = "build/netlists/{cell}.spice"`, except the TIA core, which is simulated as extracted from its layout (see Extracted TIA core below). The copies differ from the block files in one device only, the kit's res_xhigh_po, which gets its temperature coefficient back. The block files keep the kit's device unchanged, so LVS sees exactly what is drawn. Every make target that simulates builds the netlists first, and a bench run on its own with `signoff sim` needs them built once after any change in `circuits/`.

## Why the resistor is replaced

ngspice turns the kit's res_xhigh_po body into a behavioural resistor, because its value is an expression of the voltage across it. A behavioural resistor ignores the tc1 and tc2 of its model card, so the body keeps its 25 C value at every temperature. The kit's own coefficients for the body are tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 per kelvin about 25 C, where rs is the sheet resistance of the res corner. Over the three sheet resistances the body should therefore be 1.16 to 1.18 times its 25 C value at -40 C and 0.77 to 0.80 times it at 125 C (1.18 at ss_cold, 0.77 at ss_hot and 0.80 at ff_hot).

The table gives the figures of the one-resistor deck that `tests/test_netlists.py` runs (`tests/cases/one_resistor.sp`), for a W 0.35 / L 80 resistor alone in ngspice at each line's res corner and temperature. They come from that deck, not from a schematic or a layout.

| Res corner | Temperature | Kit's device | Restored copy |
| --- | ---: | ---: | ---: |
| nom | -40 C | 589.9 kohm | 691.2 kohm |
| nom | 27 C | 589.9 kohm | 587.0 kohm |
| nom | 125 C | 589.8 kohm | 460.1 kohm |
| high | -40 C | 678.3 kohm | 801.5 kohm |
| high | 125 C | 678.3 kohm | 518.9 kohm |
| low | -40 C | 501.4 kohm | 582.7 kohm |
| low | 125 C | 501.4 kohm | 398.6 kohm |

## How the netlists are built

The generator reads the kit's res_xhigh_po subcircuit from `$PDK_ROOT` (`sky130A/libs.tech/combined/continuous/models_resistors.spice`) each time the netlists are built, so nothing of the kit is committed. It takes tc1, tc2 and tnom from the body's model card and multiplies the body expression by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with T given by ngspice's `temper`. That copy of the subcircuit is placed inside each block subcircuit that uses the resistor. A local subcircuit shadows the kit's global one inside that block alone. A second global definition would not work, because ngspice keeps the first definition of a name and ignores the later one.

The behavioural body makes no noise in .noise. The copy therefore also holds a linear resistor of the same value and coefficients, which carries the body's thermal noise, and a noiseless negative resistor of the same value, which takes its current out again.

A missing `$PDK_ROOT`, a kit file without the subcircuit, a body line or model card that the generator does not understand, or a block without its `.ends` stops the build with an error and a non-zero exit status.

## Test

`tests/test_netlists.py` runs one W 0.35 / L 80 resistor through the restored copy at -40, 27 and 125 C at each res corner (nom, high, low). Its value must be within 1% of the kit's formula and its noise voltage within 1% of that of 4kT R. Away from 27 C the kit's own device must stay more than 5% off the formula, so the test also fails if a later ngspice starts to apply the coefficient by itself. Further tests check the edited body line and the failures above on small written inputs.

## What it changes

Every block that uses res_xhigh_po is affected.

| Block | Resistor | Use |
| --- | --- | --- |
| bias | W 0.35 / L 80 | Rf replica reference, so Rf itself follows |
| bias | W 0.35 / L 75 | rail servo zero |
| bias | W 0.35 / L 10 | tie between `vtia` and `vtia3` |
| bias | W 0.35 / L 290 | the TIA's shunt-gate filter |
| postamp | W 0.35 / L 292 | the 2 us average, returning the coupled pair gate to `vstar` |

Rf follows the reference through the replica loop. The honpixelreceiver architecture (Decision margin) estimates it at about +36% at ss_cold to -32% at ff_hot against 500 kohm with the coefficient restored, which is the plan's calculation. The simulation reads Rf's small-signal resistance at zero bias (1/gds of Rf at the operating point) at 581 kohm at ss_cold, 496 kohm at tt and 349 kohm at ff_hot. These were read by running the operating point of the noise bench's deck from the `make test` of 2026-12-23 at each corner, with the extracted core and Rf at L 9. The schematic with its estimated loads had read 583 kohm at ss_cold. The reading at ss_cold is lower than the plan's because Rf's copy runs there with only about 0.13 V of overdrive (0.129 V in the same reading) against its 50 mV drop, so its large-signal resistance sits further above the small-signal one than the 9% the reference allows for.

## Extracted TIA core

The configuration gives the cell `tia` the layout `build/gds/tia.gds` through the variable `tia_layout`, so `signoff` extracts it with Magic (capacitance only) and every bench includes the extracted netlist in place of the schematic. `-D tia_layout=` empties the variable, and the bench then runs the TIA schematic with the other blocks' simulation netlists unchanged. `make extraction-compare` runs both this way. `--schematic` is not used for that, because it would also put the plain kit resistor back in the other blocks. The noise split by device (`make noise-devices`) runs the TIA schematic too, because it names the schematic's devices.

## Shared stage

`circuits/tia_stage.spice` holds the TIA's stage, and both `tia.spice` and `bias.spice` include it, because the bias block's replica is an instance of that very stage. Each block's file must define every subcircuit it uses. When the TIA schematic is simulated, ngspice therefore reads the stage twice and warns "redefinition of .subckt tia_stage, ignored". The two definitions are the same file. The extracted core is flat, so with it the stage is read once, from the bias block.
