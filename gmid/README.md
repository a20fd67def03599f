# gm/ID tables

Every transistor in the pixel is sized from these tables. Each one holds ngspice DC sweeps of a single SKY130 device at one corner, so a designer can go from a chosen gm/ID to the current density, VGS, intrinsic gain and transit frequency without running a simulation. A device's sizing comment quotes the row it was taken from, for example "gm/ID 15 at L 1, 1.51 uA/um, gm/gds 78.6 (tt)".

## How the tables are made

`make gmid` runs `python3 -m honpixelreceiver.gmid build`, which writes one deck per device and corner under `build/gmid/`, runs them in ngspice two at a time with one thread each, and replaces the CSV files here only when all 16 runs have passed. The whole build takes about 35 s. The tables are committed, so nobody needs ngspice to look a figure up.

Each deck loads the combined models (`sky130A/libs.tech/combined/sky130.lib.spice`), which load several times faster than the ones under `libs.tech/ngspice`. One instance is placed per length and drain voltage, each with W = 2 um, nf = 1, ad = as = 0.58 um² and pd = ps = 4.58 um. The gate is swept from 0 to 1.8 V in 10 mV steps at VDS = 0.2, 0.5 and 0.9 V with VSB = 0. The PMOS decks are mirrored, with source and bulk at 1.8 V, and their tables hold magnitudes (VSG, VSD, |ID|, |VTH|).

| device | lengths (um) |
| --- | --- |
| sky130_fd_pr__nfet_01v8_lvt | 0.15, 0.5, 1, 2, 4, 8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.35, 0.5, 1, 2, 4, 8 |
| sky130_fd_pr__nfet_01v8 | 0.15, 0.5, 1, 2, 4, 8 |
| sky130_fd_pr__pfet_01v8 | 0.15, 0.5, 1, 2, 4 |

| corner | model section | temperature |
| --- | --- | --- |
| tt | tt | 27 C |
| ss_cold | ss | -40 C |
| ss_hot | ss | 125 C |
| ff_hot | ff | 125 C |

The files are named `DEVICE.CORNER.csv` (for example `nfet_01v8_lvt.tt.csv`). To keep them small, rows are kept every 20 mV while gm/ID is 5 1/V or more and every 100 mV in strong inversion, and rows below 0.1 nA/um are left out. All 16 files come to about 660 kB.

## Columns

| column | unit | meaning |
| --- | --- | --- |
| l_um | um | drawn channel length |
| vds | V | drain-source voltage (VSD for PMOS) |
| vgs | V | gate-source voltage (VSG for PMOS) |
| id_per_um | A/um | drain current per um of drawn width |
| gm_id | 1/V | gm / ID |
| gm_gds | | intrinsic gain gm / gds |
| ft_hz | Hz | gm / (2 pi cgg) |
| vth | V | threshold voltage reported by the model |
| vdsat | V | saturation voltage reported by the model |

gm, gds, cgg, vth and vdsat are the BSIM4 instance's own operating-point values, read inside the kit's subcircuit (the instance is named like `m.xl0d0.msky130_fd_pr__nfet_01v8_lvt`). They leave out the source resistance of about 68 ohm·um that the model places outside the intrinsic device, which lowers the terminal gm by up to about 4% at the shortest lengths and highest currents.

## Looking up a figure

```
$ python3 -m honpixelreceiver.gmid lookup nfet_01v8_lvt --l 1 --corner tt --gmid 15
nfet_01v8_lvt L 1 um, tt, VDS 0.5 V
vgs        0.5779 V
id_per_um  1.513e-06 A/um  (1.513 uA/um)
gm_id      15 1/V
gm_gds     78.59
ft_hz      7.425e+08 Hz
vth        0.4888 V
vdsat      0.1091 V
cite       gm/ID 15 at L 1, 1.51 uA/um, gm/gds 78.6 (tt)
```

`--vgs 0.6` looks a row up by VGS instead, and `--vds 0.2` or `--vds 0.9` selects another drain voltage (0.5 V is the default). The length and drain voltage must be ones in the table. From Python, `honpixelreceiver.gmid.lookup("nfet_01v8_lvt", 1, "tt", gm_id=15)` returns the same row as a dict keyed by column name.

Between rows, id_per_um and ft_hz are interpolated on a log scale and every other column linearly. gm/ID is double-valued in VGS, so a gm/ID lookup only searches the falling side from the gm/ID peak towards strong inversion. The pfet_01v8 model has a small subthreshold hump, where gm/ID stays nearly flat over almost a decade of current (about 17 1/V at tt and 20.4 to 22.1 1/V at ss_cold for L of 0.5 um and above, lower at L = 0.15 um). A gm/ID inside that band has up to three VGS values, so the lookup refuses it and we look it up by VGS instead.

A missing, empty or malformed table, an unknown device, length, drain voltage or corner, and a gm/ID or VGS outside the table all stop the command with an error and a non-zero exit status, and no figure is printed.

## Figures for the low-threshold devices

At VDS = 0.5 V (VSD for PMOS), made with `python3 -m honpixelreceiver.gmid summary` from the committed tables.

| device | corner | L (um) | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | gm/gds |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8_lvt | tt | 0.5 | 10 | 0.700 | 8.9 | 60.8 |
| nfet_01v8_lvt | tt | 0.5 | 15 | 0.615 | 3.16 | 76.9 |
| nfet_01v8_lvt | tt | 0.5 | 20 | 0.541 | 0.86 | 77.5 |
| nfet_01v8_lvt | tt | 1 | 10 | 0.664 | 4.37 | 71.5 |
| nfet_01v8_lvt | tt | 1 | 15 | 0.578 | 1.51 | 78.6 |
| nfet_01v8_lvt | tt | 1 | 20 | 0.506 | 0.431 | 72.9 |
| nfet_01v8_lvt | tt | 2 | 10 | 0.638 | 2.12 | 101 |
| nfet_01v8_lvt | tt | 2 | 15 | 0.552 | 0.733 | 114 |
| nfet_01v8_lvt | tt | 2 | 20 | 0.484 | 0.224 | 108 |
| nfet_01v8_lvt | ss_cold | 0.5 | 10 | 0.775 | 11.6 | 60.1 |
| nfet_01v8_lvt | ss_cold | 0.5 | 15 | 0.698 | 4.54 | 75.3 |
| nfet_01v8_lvt | ss_cold | 0.5 | 20 | 0.642 | 1.72 | 78.9 |
| nfet_01v8_lvt | ss_cold | 1 | 10 | 0.744 | 6.14 | 69.3 |
| nfet_01v8_lvt | ss_cold | 1 | 15 | 0.664 | 2.32 | 76.7 |
| nfet_01v8_lvt | ss_cold | 1 | 20 | 0.607 | 0.858 | 74.1 |
| nfet_01v8_lvt | ss_cold | 2 | 10 | 0.718 | 3.02 | 98.1 |
| nfet_01v8_lvt | ss_cold | 2 | 15 | 0.639 | 1.15 | 112 |
| nfet_01v8_lvt | ss_cold | 2 | 20 | 0.584 | 0.436 | 109 |
| pfet_01v8_lvt | tt | 0.5 | 10 | 0.518 | 1.3 | 20.7 |
| pfet_01v8_lvt | tt | 0.5 | 15 | 0.372 | 0.211 | 20.6 |
| pfet_01v8_lvt | tt | 0.5 | 20 | 0.208 | 0.012 | 20.3 |
| pfet_01v8_lvt | tt | 1 | 10 | 0.587 | 0.717 | 50.1 |
| pfet_01v8_lvt | tt | 1 | 15 | 0.454 | 0.137 | 56.1 |
| pfet_01v8_lvt | tt | 1 | 20 | 0.272 | 0.00553 | 46 |
| pfet_01v8_lvt | tt | 2 | 10 | 0.589 | 0.31 | 95.5 |
| pfet_01v8_lvt | tt | 2 | 15 | 0.463 | 0.0648 | 109 |
| pfet_01v8_lvt | tt | 2 | 20 | 0.299 | 0.00358 | 84.8 |
| pfet_01v8_lvt | ss_cold | 0.5 | 10 | 0.781 | 2.32 | 21.1 |
| pfet_01v8_lvt | ss_cold | 0.5 | 15 | 0.663 | 0.542 | 22.1 |
| pfet_01v8_lvt | ss_cold | 0.5 | 20 | 0.520 | 0.0436 | 19.4 |
| pfet_01v8_lvt | ss_cold | 1 | 10 | 0.833 | 1.21 | 50.2 |
| pfet_01v8_lvt | ss_cold | 1 | 15 | 0.724 | 0.316 | 59.1 |
| pfet_01v8_lvt | ss_cold | 1 | 20 | 0.587 | 0.0278 | 45.6 |
| pfet_01v8_lvt | ss_cold | 2 | 10 | 0.831 | 0.55 | 95.9 |
| pfet_01v8_lvt | ss_cold | 2 | 15 | 0.729 | 0.157 | 117 |
| pfet_01v8_lvt | ss_cold | 2 | 20 | 0.630 | 0.0269 | 98.6 |

Note that the pfet_01v8_lvt reaches only 23 to 25 1/V in weak inversion at tt, so its gm/ID 20 sits at 4 to 12 nA/um.

## Check against the hand figures

The architecture's hand figures give VGS of a diode-connected W/L = 2/1 device at 2 uA (1 uA/um). The tables are read at 1 uA/um and at VDS = 0.5 V or 0.9 V, whichever is nearer to VGS, and agree with the figures to within their 10 mV rounding. `tests/test_gmid.py` keeps this check with a 15 mV tolerance. The table value comes first, the hand figure in parentheses.

| device | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| nfet_01v8 | 0.660 V (0.66) | 0.716 V (0.72) | 0.592 V (0.59) |
| nfet_01v8_lvt | 0.552 V (0.55) | 0.615 V (0.61) | 0.478 V (0.48) |
| pfet_01v8 | 1.135 V (1.13) | 1.243 V (1.24) | 0.978 V (0.98) |
| pfet_01v8_lvt | 0.622 V (0.62) | 0.808 V (0.81) | 0.388 V (0.39) |
