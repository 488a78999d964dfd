# gm/ID tables

The amplifier is sized from tables of one finger of sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt, swept in ngspice over length, gate, drain and body voltage at the four locked corners (tt, ss, ss_cold and ff of the locked specification). A second table of each device with 2 um fingers is built at tt, to check that the quantities scale with the width. `make tables` (or `rowgm tables --request designs/ota.toml`) builds all ten tables into build/tables.

## Grid

| axis | values |
|---|---|
| L, nfet | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| L, pfet | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| VGS, VDS | 0 to 1.26 V in 20 mV steps (64 points each) |
| VSB | 0, 0.2, 0.4 V |
| W | one finger of 1 um (nf = 1), and one of 2 um at tt |

The pfet is swept with negative voltages, and its table holds source-referred magnitudes, so that its VGS axis is VSG and its ID is the current out of the drain.

## Build

One ngspice process is run for each device and corner, in its own run folder under build/tables/runs and with one thread. Up to `--jobs` processes run at a time (the core count by default). Every length is its own instance on shared ideal sources, because the kit picks a model bin for each instance when the netlist is read, and an altered length would keep the old bin. The drain current is sensed by a 0 V source and turned into the voltage of node out by a 1 ohm current-controlled source.

The control script loops over the three body voltages twice. It first runs the noise analyses, one for each VGS point at VDS = 0.6 V, and then one 64 x 64 dc sweep of VDS (inner) and VGS for each body voltage. The noise runs come first because a save statement would drop the per-device noise vectors. The raw files are deleted once the table is written, and the deck (run.sp) and the log (run.log) are kept.

## Quantities

Each quantity is taken from BSIM4's operating-point values of the instance. The gate and drain capacitances add the overlap parts (cgso, cgdo, cgbo) and the junction parts (capbd, capbs), so that they are what a node sees. BSIM4 reports cgs, cgd and cgb as derivatives of the gate charge by the other terminal's voltage, which are negative, so their sign is turned.

| quantity | unit | from |
|---|---|---|
| ID | A | id |
| VTH, VDSAT | V | vth, vdsat |
| GM, GMB, GDS | S | gm, gmbs, gds |
| CGG | F | cgg + cgso + cgdo + cgbo |
| CGS | F | -cgs + cgso |
| CGD | F | -cgd + cgdo |
| CGB | F | -cgb + cgbo |
| CDD | F | cdd + cgdo + capbd |
| CSS | F | css + cgso + capbs |
| STH | A2/Hz | square of the channel thermal contribution (onoise.m.xK.mMODEL.id) at 1 kHz |
| SFL | A2/Hz | square of the flicker contribution (onoise.m.xK.mMODEL.1overf) at 1 kHz |

The noise analysis takes the gate source as input and v(out) as output. With the 1 ohm transresistance, ngspice's per-device output contributions are drain-current densities in A/rtHz. STH and SFL are given at VDS = 0.6 V only.

Note that CGB comes out slightly negative at high VGS (from 0.78 V for the pfet and 1.04 V for the nfet), and CGS and CSS are negative at some points of the VDS = 0 column. The capacitances of that column also depend on the other instances of the netlist (see Benchmark).

## File format

A table is a NumPy .npz archive, written to a .part file and then renamed.

| file | content |
|---|---|
| build/tables/CORNER/DEVICE.npz | 1 um fingers at tt, ss, ss_cold and ff |
| build/tables/tt/DEVICE_w2.npz | 2 um fingers at tt |

| array | shape |
|---|---|
| header | a JSON string |
| L, VGS, VDS, VSB | the axes, each rising |
| ID to CSS | (L, VSB, VGS, VDS) |
| STH, SFL | (L, VSB, VGS) |

| header key | content |
|---|---|
| format | 1 |
| kit, device, model | sky130A, nfet or pfet, the kit's model name |
| corner, process, temperature, vdd, res, cap | the corner as locked |
| finger_width, fingers | the finger width in um, and 1 |
| ngspice | the ngspice version (45) |
| units | the unit of each quantity |
| noise | vds = 0.6, frequency = 1000 |
| sign | source-referred magnitudes for both types |

`tables.read(path, kit, device, corner, finger_width)` returns the header and the arrays. It raises TableError, naming the file, when the table is missing, unreadable or of another format, when the header names another kit, device, corner or finger width than asked, when an axis is not rising, or when a quantity has the wrong shape or values that are not finite.

## Charts

`make charts` draws three charts for each device from the 1 um tables, at VDS = 0.6 V and VSB = 0. Each shows the four corners (line style) and four lengths (colour): the least length of the device, 0.5, 1 and 4 um. The Description text chunk of every PNG says that it is generated, by which command, and from which tables. The charts below were drawn by `make charts` at commit 5f780bb.

![nfet gm/ID against VGS](tables/nfet_gmid_vgs.png)
![nfet ID/W against gm/ID](tables/nfet_idw_gmid.png)
![nfet gm/gds against gm/ID](tables/nfet_gain_gmid.png)

![pfet gm/ID against VSG](tables/pfet_gmid_vgs.png)
![pfet ID/W against gm/ID](tables/pfet_idw_gmid.png)
![pfet gm/gds against gm/ID](tables/pfet_gain_gmid.png)

## Lookup

This section describes the lookup of the tables.

## Benchmark

`make tables-benchmark` builds the ten tables in two ways with the same number of workers: as above, and with one ngspice process for each (L, VSB) point, 345 processes in all. A point's deck is made by the same code as the table's and holds one instance, that point's 64 noise runs and its one dc sweep. The two ways alternate for three rounds, and the median wall times include writing the tables. The benchmark then compares every array of the two builds.

| workers | nproc | whole build (s) | one process a point (s) | ratio |
|---|---|---|---|---|
| 8 | 8 | 5.9 (4.9 to 7.1) | 19.2 (17.8 to 20.6) | 3.2 |
| 2 | 2 | 13.9 (12.1 to 15.4) | 54.9 (53.7 to 55.2) | 3.9 |

These figures are from commit 715301e, ngspice 45, one run each of `make tables-benchmark` and `taskset -c 0,1 make tables-benchmark` on the same 8-core machine, one after the other. The range in parentheses is over the three rounds. The ratio is that of the medians.

The two builds are not equal to within float rounding, and the benchmark exits with status 1 for that. At VDS above 0, every quantity agrees to within 4e-10 of its largest value in the table, and 63 % (SFL) to 98 % (VTH) of the values are bit-identical. These differences are far inside the simulator's convergence tolerances, but larger than rounding. At VDS = 0, where each VDS sweep starts, CGS, CGB, CDD and CSS differ by up to 0.2 % of their largest value (CGB of ss nfet, L = 4 um, VSB = 0.2 V, VGS = 0). For the 8 um nfet at tt and VSB = 0.2 V, a deck of the 13 nfet instances gives the whole build's CGB at VGS = VDS = 0, and a deck of that one instance gives the per-point value, also when its sweep starts at VDS = -20 mV. The capacitances at VDS = 0 therefore depend on the instances that share the netlist.
