# TIA core layout

The TIA core (`tia`) is drawn by `layout/tia.py` with gdstk, as one flat cell of 27.7 by 33.3 um (the script prints 27.67 x 33.30 um). It holds only the MOS devices of the signal path: the three stages (stage 1 as two stage copies in parallel), the shunt-gate generator, the stage 1 MOS capacitor, Rf, the swing clamp and the ambient sink. The shunt-gate filter (2 Mohm of res_xhigh_po and a 1 pF MIM) sits in the bias block and returns the filtered gate as the port `vcs`. `make gds` writes `build/gds/tia.gds`, `make extract` runs Magic's extraction, and `make layout-plot` renders the picture below (`doc/tia_layout.png`, generated from the GDS with KLayout).

![TIA core](tia_layout.png)

## Floorplan

Stage 1 is the widest row and sets the core's width. Its ten PMOS units sit under its n-well tap rail in the order dummy, shunt, diode, diode, shunt, shunt, diode, diode, shunt, dummy, so the four shunts and the four diodes are each common-centroid in the row. Its eight input units and two dummies are fingers of one NMOS diffusion, in the order dummy, eight inputs, dummy, with the sources at both ends of each input pair. The fingers share their drains (four `o1` columns) and sources, which puts eight gates in 9.0 um of row, against 13.4 um for separate units. Their gate contacts face down, towards the substrate strip and Rf, and the `pd` track runs under them. Every unit and finger is drawn at the schematic's W and L.

Stages 2 and 3 are drawn as before, centred on stage 1. Stage 2 is mirrored onto stage 1's `vtia` n-well, and stage 3 sits on the far side of stage 2's substrate strip in its own n-well on `vtia3`. Each has six NMOS units (four inputs and two dummies) and six PMOS units (dummy, shunt, diode, diode, shunt, dummy). The shunt-gate generator sits between the PMOS rows of stages 1 and 2, on the centre line of the six `vtia` shunts, with a dummy on each side. Four of those shunts are stage 1's, so the generator sits as close to stage 1's rail as the diffusion spacing allows. That puts it 1.1 um above the six shunts' centroid, where the old position, midway between the rows, would be 1.5 um above it. Stage 3's two shunts are the only ones away from the generator, because their well is another net.

Rf sits below stage 1 in an isolated p-well on deep n-well. Its body tap is on `vrf` and the n-well ring is tapped to `vtia` and joined to stage 1's rail at the left. The deep n-well must keep 4.5 um from the stage n-wells, so Rf cannot sit beside stage 1. The ambient sink sits left of stage 1's fingers with its gate contact (`vdc`) facing up, and its drain column drops straight onto the end of the `pd` track. Rf's source lies under that end and reaches it through a metal 2 strap.

The swing clamp (W 4 L 0.4, lvt, one finger) sits left of Rf's ring in its own n-well, tapped on `vdd` by a strip above it that carries the `vdd` port. An n-well on another net must keep 4.5 um from a deep n-well, so the clamp's well edge stands exactly 4.5 um left of Rf's deep n-well, which is no wider than Rf needs. The clamp's drain contact is level with Rf's source and joins it on a 6.3 um metal 2 wire of the least width. Its source contact is level with the `vrf` tap and joins the tap's left end on a 7.0 um metal 1 wire. Its gate contact faces down and carries the `vclamp` port. The ring's `vtia` tap reaches stage 1's rail on a metal 1 strap up the core's left edge, outside the clamp.

The stage 1 MOS capacitor (W 4 L 2) is one device with its gate along the row, so that it keeps the schematic's width bin. It sits under stage 1's substrate strip, right of Rf's ring, with both diffusion strips tied up to that strip. Its gate contact is at its right end, where a metal 2 stub joins it to the `o1` column.

The stage outputs, `vcs` and `vss` are joined on metal 2 columns at stage 2's right, in the same places relative to stages 2 and 3 as before. The `o1` column also runs down to the capacitor. Dummies have every terminal on their row's supply (`vss` for NMOS, the row's rail for PMOS), so LVS drops them. Every port is labelled on metal 1 in the top cell (`vcs` on metal 2).

| Port | Net |
| --- | --- |
| vtia | rail of stages 1 and 2, the generator and the n-well ring |
| vtia3 | rail of stage 3 |
| vss | substrate and the NMOS sources |
| pd | stage 1 input, Rf source, sink drain, clamp drain |
| vout | stage 3 output |
| vfb | Rf gate |
| vdc | sink gate |
| ics | shunt-gate generator (drain and gate) |
| vcs | filtered shunt gate |
| vrf | Rf drain and its p-well, clamp source |
| vclamp | clamp gate |
| vdd | clamp's n-well |

## The pd wire

`pd` is a 12.0 um metal 1 track (0.23 um wide) from the sink's drain to the last input gate, plus a 3.9 um metal 2 strap down to Rf's source. Before stage 1 was doubled it was 9.5 um of metal 1 and a 5.1 um strap, so the wire is now 1.3 um longer in all. The eight gates alone span 9.0 um of track at the fingers' pitch, and the sink and its dummy take 2.6 um more. Contacting the gates from below shortens the strap by 1.2 um and moves the track away from the `o1` columns. The substrate strip under stage 1 is lowered by 0.2 um to keep it clear of the track.

Without the swing clamp, the extracted core puts 4.95 fF of wiring on `pd` against 3.6 fF before stage 1 was doubled. Of that, 3.5 fF belongs to the devices themselves (the gate heads and contacts, the coupling of each gate to its diffusion columns, the sink's drain and Rf's source), which grows with the number of gates, and the wire adds 1.4 fF. Before, the split was 2.8 and 0.8 fF. The split comes from Magic's extraction of each drawing with and without the track and strap, run outside CI on 2026-12-23. Either total is under 0.3% of the photodiode's 2 pF.

The swing clamp adds its drain column and the 6.3 um metal 2 wire to Rf's source. With it the extracted core puts 5.95 fF of wiring on `pd`, against 4.95 fF for the same drawing without the clamp. Of the 1.0 fF, 0.49 fF couples to `vss`, 0.23 fF to `vrf` and 0.10 fF to `vtia`, and the clamp's gate and well take 0.08 and 0.07 fF. Both figures come from Magic's extraction, the first from `signoff run signoff/tia.toml` and the second from `signoff extract` of the drawing and schematic without the clamp, run outside CI on 2026-12-24.

## Checks

`signoff run signoff/tia.toml` judges the drawn block: zero errors in the kit's KLayout deck and in Magic's full rules (antenna and density rules are not run), and an LVS match of 37 devices and 12 ports once the 14 dummies are dropped. The planted fault `rf_well_on_substrate`, which leaves out Rf's deep n-well, is caught by LVS as `vss` shorted to `vrf`. Magic extracts capacitance only, 99.5 fF of wiring in all. Wire resistance, the junctions of the wells (Rf's p-well to the deep n-well, the deep n-well to the substrate) and inductance are not extracted.

Wiring capacitance on the signal nets, from `build/extracted/tia.spice` of `signoff run signoff/tia.toml` of 2026-12-24 (extracted core, with the swing clamp):

| Net | Total (fF) | Largest parts (fF) |
| --- | --- | --- |
| pd | 5.95 | vss 3.99, o1 0.96, vtia 0.34, vrf 0.30 |
| o1 | 14.1 | vss 5.1, vcs 3.4, vtia 3.2, o2 1.5 |
| o2 | 9.5 | vss 3.4, vcs 2.2, o1 1.5, vtia 1.4 |
| vout | 4.5 | vtia3 1.3, vcs 1.2, vss 1.1, o2 0.9 |
| vrf | 6.7 | vtia 4.4, vfb 1.2, vss 0.7, pd 0.3 |
| vclamp | 0.54 | vss 0.16, vrf 0.12, vtia 0.10, pd 0.08 |
| vdd | 1.20 | vss 0.89, vtia 0.09, vclamp 0.08, pd 0.07 |

The clamp leaves `o1`, `o2` and `vout` as they were. `o1` reads 14.1 fF against the 14.8 fF of the run of 2026-12-23, which was made with the W 8.5 capacitor. Against the drawing without the clamp, `vrf` gains 1.26 fF from the clamp's source column and its wire to the `vrf` tap, spread over `vtia` (0.44 fF), `vss` (0.39 fF), `pd` (0.23 fF), `vclamp` (0.12 fF) and `vdd` (0.07 fF). The core's own input noise row reads 1.54 nA at tt, 1.41 nA at ss_cold, 1.96 nA at ss_hot and 1.87 nA at ff_hot (`signoff run signoff/tia.toml`, 2026-12-24, extracted core).

## Extracted against schematic

Every bench of the sign-off configuration simulates the extracted core. The table compares the two netlists on the TIA loop, the step response, the decision band and the noise, from `signoff sim signoff/honpixelreceiver.toml loop_tia response band noise --corner tt,ff_hot -j 2 --samples 0`, once on the extracted core and once with `-D tia_layout=` (runs of 2026-12-23).

| Figure | Corner | Ambient | Schematic | Extracted | Limit |
| --- | --- | --- | --- | --- | --- |
| TIA phase margin (deg) | tt | 0 | 71.0 | 69.5 | 50 |
| TIA phase margin (deg) | tt | 0.5 uA | 70.3 | 68.8 | 50 |
| TIA phase margin (deg) | ff_hot | 0 | 65.4 | 63.6 | 50 |
| TIA phase margin (deg) | ff_hot | 0.5 uA | 67.1 | 65.2 | 50 |
| step overshoot (%) | tt | 0 | 0.02 | 0.46 | 4.3 |
| step overshoot (%) | tt | 0.5 uA | 1.16 | 1.77 | 4.3 |
| step overshoot (%) | ff_hot | 0 | 1.59 | 2.87 | 4.3 |
| step overshoot (%) | ff_hot | 0.5 uA | 2.44 | 3.84 | 4.3 |
| decision band (MHz) | tt | 0 | 3.50 | 3.57 | 3.0 to 3.75 |
| decision band (MHz) | tt | 0.5 uA | 3.56 | 3.65 | 3.0 to 3.75 |
| decision band (MHz) | ff_hot | 0 | 3.60 | 3.70 | 3.0 to 3.75 |
| decision band (MHz) | ff_hot | 0.5 uA | 3.50 | 3.59 | 3.0 to 3.75 |
| input noise (nA) | tt | 0 | 1.53 | 1.53 | 4 |
| input noise (nA) | ff_hot | 0 | 1.87 | 1.87 | 4 |

The wiring of the stage outputs raises the step overshoot at ff_hot by about 1.4 points, so the stage 1 capacitor is sized on the extracted core (see Design failures, Stage 1 capacitor sized without the wiring). The margin falls by 1.5 to 1.9 deg, close to the 1.2 to 2.4 deg of the old core, and the noise does not move.

The old core's comparison at all four corners, from `make extraction-compare`, is in Schematic and extracted TIA core. It has not been run again on this drawing.
