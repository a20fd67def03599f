# TIA core layout

The TIA core (`tia`) is drawn by `layout/tia.py` with gdstk, as one flat cell of 22.8 by 33.3 um. It holds only the MOS devices of the signal path: the three stages, the shunt-gate generator, the stage 1 MOS capacitor, Rf and the ambient sink. The shunt-gate filter (2 Mohm of res_xhigh_po and a 1 pF MIM) sits in the bias block and returns the filtered gate as the port `vcs`. `make gds` writes `build/gds/tia.gds`, `make extract` runs Magic's extraction, and `make layout-plot` renders the picture below (`doc/tia_layout.png`, generated from the GDS with KLayout).

![TIA core](tia_layout.png)

## Floorplan

Each stage is one row, with its six NMOS units (four inputs and two dummies) above a substrate tap strip and its six PMOS units (dummy, shunt, diode, diode, shunt, dummy) under its n-well tap rail. Each unit is a single finger at the schematic's W and L, so the shunt and diode pairs are each common-centroid in the row. Stage 2 is stage 1 mirrored, so the two share one `vtia` n-well, and the shunt-gate generator sits between their PMOS rows on the centroid of their four shunts, with a dummy on each side. Stage 3 sits on the far side of stage 2's substrate strip, in its own n-well on `vtia3`. Its two shunts are the only ones away from the generator, because their well is another net. The plan's layout had four generator units among twelve shunts, from the time when `vtia3` had its own generator; the circuit now has one generator unit for six shunts. The stage 1 MOS capacitor closes stage 1's NMOS row at the right, its diffusion on the substrate strip's metal. The stage outputs, `vcs` and `vss` are joined on metal 2 columns at the right.

Rf sits below stage 1 in an isolated p-well on deep n-well. Its body tap is on `vrf` and the n-well ring is tapped to `vtia`. The deep n-well must keep 4.5 um from the stage n-wells, so Rf cannot sit beside stage 1. Its source lies under stage 1's input track and reaches it through a 4.8 um metal 2 strap. The ambient sink sits at the left end of stage 1's NMOS row with its drain on the same track. `pd` is the input track (about 9.4 um of metal 1) plus that strap.

Dummies have every terminal on their row's supply (`vss` for NMOS, the row's rail for PMOS), so LVS drops them. Every port is labelled on metal 1 in the top cell (`vcs` on metal 2).

| Port | Net |
| --- | --- |
| vtia | rail of stages 1 and 2, the generator and the n-well ring |
| vtia3 | rail of stage 3 |
| vss | substrate and the NMOS sources |
| pd | stage 1 input, Rf source, sink drain |
| vout | stage 3 output |
| vfb | Rf gate |
| vdc | sink gate |
| ics | shunt-gate generator (drain and gate) |
| vcs | filtered shunt gate |
| vrf | Rf drain and its p-well |

## Checks

`signoff run signoff/tia.toml` judges the drawn block: zero errors in the kit's KLayout deck and in Magic's full rules (antenna and density rules are not run), and an LVS match of 28 devices and 10 ports once the 14 dummies are dropped. Magic extracts capacitance only, 84.5 fF of wiring in all. Wire resistance, the junctions of the wells (Rf's p-well to the deep n-well, the deep n-well to the substrate) and inductance are not extracted.

Wiring capacitance on the signal nets, from `build/extracted/tia.spice` of the same run:

| Net | Total (fF) | Largest parts (fF) |
| --- | --- | --- |
| pd | 3.6 | vss 2.3, o1 0.8, vtia 0.2 |
| o1 | 10.5 | vss 4.2, vcs 2.2, vtia 1.8, o2 1.5 |
| o2 | 9.5 | vss 3.4, vcs 2.2, o1 1.5, vtia 1.4 |
| vout | 4.5 | vtia3 1.3, vcs 1.2, vss 1.1, o2 0.9 |
| vrf | 5.5 | vtia 3.9, vfb 1.2 |

The schematic had carried 3 fF on each stage output and 2 fF on `vrf`, so the drawn outputs of stages 1 and 2 carry about three times the estimate. `pd` carries 3.6 fF against the photodiode's 2 pF.

## Extracted against schematic

Every bench of the sign-off configuration simulates the extracted core. `make extraction-compare` runs the noise, the TIA and replica loops and the reception bench on the TIA schematic and on the extracted core at the four locked corners, and keeps the figures in `doc/extraction.md`. In the run of 2026-12-23 the extracted core reads 0.2 to 0.4% more input noise and a crossover 0.6 to 0.9% lower. The TIA margin falls by 1.2 to 2.4 deg (1.6 to 3.6%), most at ff_hot, because the 7 fF of wiring that each of `o1` and `o2` carries beyond the old estimates lowers the poles of stages 1 and 2, and ff_hot has the highest crossover. The replica loop does not move, since the replica and its loop sit in the bias block. The width errors of the reception bench move by one point at most. That is one step of the bench's 2 ns time step on a 200 ns chip, so changes of up to 20% of a figure of 4 or 5% are that step and not the layout. No run gave a bit error on either netlist.

The first extracted sign-off run missed one row. The TIA margin over 100 mismatch samples read 49.9 deg at tt against 50, where the schematic with its estimated loads had read 53.3 deg, because the drawn stage outputs carry three times the estimated wiring. The stage 1 MOS capacitor, then W 2 L 2, is now W 0.84 L 2. It is sized by the response bench as the largest that keeps the overshoot of a 40 nA step at ff_hot within the 4.3% of a maximally flat pole pair (row `tia_overshoot`), and the margin over the samples now reads 51.8 deg at tt (Design failures, TIA margin over mismatch on the extracted core).
