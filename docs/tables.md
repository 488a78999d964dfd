# gm/ID tables

The amplifier is sized from tables of one finger of sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt, swept in ngspice over length, gate, drain and body voltage at the four locked corners (tt, ss, ss_cold and ff of the locked specification) and at the design request's extra corners. Every finger width that the design request lists (finger_widths, 1, 2 and 4 um) has its own tables at every corner, because the kit's models change with the width (see Finger width). `make tables` (or `rowgm tables --request designs/ota.toml`) builds all thirty tables into build/tables.

## Corners

The locked corners come from the limits file, and the extra corners from the `[[tables.corner]]` entries of the design request, which take the same keys as a corner of the limits. An extra corner must not repeat the name of a locked corner or of another extra corner. `tables.table_corners` lists the locked corners and then the extra ones, and every table, run folder and passives temperature of `rowgm tables` is planned from that list.

| corner | process | VDD | temperature | res, cap | source |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | nominal | limits |
| ss | ss | 1.14 V | 85 C | high | limits |
| ss_cold | ss | 1.14 V | -40 C | high | limits |
| ff | ff | 1.26 V | -40 C | low | limits |
| ff_hot | ff | 1.26 V | 85 C | low | design request |

The locked ff corner is cold, but the sign-off's ac rows are also run at 85 C and 1.26 V through their `at` lists, where hot ff lowers the second stage's VGS. The sizing must hold the gain there, so ff_hot is tabled as well.

## Grid

| axis | values |
|---|---|
| L, nfet | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| L, pfet | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| VGS | -0.3 to 1.26 V in 20 mV steps (79 points) |
| VDS | 0 to 1.26 V in 20 mV steps (64 points) |
| VSB | 0, 0.2, 0.4, 0.6 V |
| W | one finger (nf = 1) at each width of the request's finger_widths: 1, 2 and 4 um |

The pfet is swept with negative voltages, and its table holds source-referred magnitudes, so that its VGS axis is VSG and its ID is the current out of the drain. A negative VSG therefore means that the gate is above the source.

The VGS axis starts below zero because the amplifier's input pair runs there at ff_hot. The offset budget sizes the pair at about 700 to 800 pfet_01v8_lvt fingers of 1 x 0.35 um a side, with the body at the source, at 10 to 14 uA a side, so each finger carries 12 to 17 nA. At ff_hot one such finger already carries 125.2 nA at VSG = 0, VSD = 0.33 V and VSB = 0 (`.venv/bin/python -c "from rowgm import lookup; print(lookup.Device('build/tables/ff_hot/pfet.npz').at('ID', 0.35, 0.0, 0.33))"` on the tables of `.venv/bin/rowgm tables --jobs 4` at 4c465fd, and an ngspice operating point of the finger gives the same to within 0.001 %). By the same lookup, the pair's fingers reach their current at VSG = -0.14 to -0.12 V, at gm/ID 18.5 to 19, which the format 1 tables (VGS from 0 V) could not reach. The rowgm architecture (section Device tables) gives the VGS axis as 0 to 1.26 V, and rowgm starts it at -0.3 V for this pair.

From VGS = 0 up, the format 2 tables agree with the format 1 tables built at 7343eb6 to within 2e-11 of each value at VDS above 0, and 65 % of the ID values are bit-identical. STH and SFL are bit-identical. At VDS = 0 the capacitances moved by up to 0.8 % of their largest value (CGB of the ss nfet, L = 8 um, VSB = 0, VGS = 0), because the first point of each drain sweep now follows the solution at the VGS point below (see Benchmark). The two builds were compared with a script that is not committed.

The rowgm architecture (section Device tables) lists VSB 0, 0.2 and 0.4 V. rowgm adds 0.6 V because the integrator's top-plate switches are nfet_01v8_lvt devices with the source at the amplifier's input common mode and the body at VSS, so they sit at VSB = VICM = 0.45 V, which lies beyond 0.4 V. The values at 0, 0.2 and 0.4 V are bit-identical to those of the three-point tables built at edbcb67, so the charts, which are drawn at VSB = 0, were not redrawn.

## Build

One ngspice process is run for each device, corner and finger width, in its own run folder under build/tables/runs (CORNER_DEVICE_wW) and with one thread. Up to `--jobs` processes run at a time (by default, the cores that the command may use), and the command reports each device, corner and width as it is done. The thirty tables and the passives table, 39 processes, took 141.3 s on 2 cores, the median of three runs from 138.5 to 146.3 s (`taskset -c 6,7 .venv/bin/rowgm tables` at 3f74380, load average 2.2 to 2.9). Three runs of 0f7b208, with the ten 1 um tables, the two 2 um tables at tt and one width of mismatch pairs (17 processes, `python -m rowgm tables` in a checkout of that commit on the same cores), alternated with these and took 54.8 s (47.6 to 58.6 s). A fourth run of 3f74380, timed by `/usr/bin/time`, took 113.3 s with 224.3 s of processor time, so the build keeps both cores busy and its wall time follows the load of the shared machine. The build stays within the 3 min that the CI budget gives the tables on 2 cores (rowgm architecture, section Sign-off and CI). The mismatch sweeps are the longest processes, so the passives runs are queued ahead of the tables. One run of the 4 um nfet pairs' deck on its own took 15.5 s, and one of the 1 um nfet table's deck at tt 7.3 s (`taskset -c 7 ngspice -b` on copies of the decks of 3f74380). Every length is its own instance on shared ideal sources, because the kit picks a model bin for each instance when the netlist is read, and an altered length would keep the old bin. The drain current is sensed by a 0 V source and turned into the voltage of node out by a 1 ohm current-controlled source.

The control script loops over the four body voltages twice. It first runs the noise analyses, one for each of the 79 VGS points at VDS = 0.6 V, and then one dc sweep of the 64 VDS points (inner) and the 79 VGS points for each body voltage. The noise runs come first because a save statement would drop the per-device noise vectors. The raw files are deleted once the table is written, and the deck (run.sp) and the log (run.log) are kept.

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

The noise runs cover the VGS points below zero, and their densities are kept as ngspice gives them. Every one is above zero and finite. The kit's models use BSIM4's holistic thermal noise (tnoimod = 1), whose density falls with the square of ID in deep weak inversion, so STH there lies far under the shot noise 2qID. For the 1 um nfet at tt and VSB = 0, STH is 0.02 of 2qID at VGS = 0 and 3e-6 of it at -0.3 V. At the input pair's bias at ff_hot (0.35 um, VSG = -0.14 to -0.12 V) it is 0.67 to 0.70 of 2qID, and the loaded-drain second look at VSG = -0.05 V agrees with the table (see Second looks).

Note that CGB comes out slightly negative at high VGS (from 0.78 V for the pfet and 1.04 V for the nfet), and CGS and CSS are negative at some points of the VDS = 0 column. The capacitances of that column also depend on the other instances of the netlist (see Benchmark).

## File format

A table is a NumPy .npz archive, written to a .part file and then renamed.

| file | content |
|---|---|
| build/tables/CORNER/DEVICE.npz | fingers of the first width of finger_widths (1 um), the sizing's own, at tt, ss, ss_cold, ff and ff_hot |
| build/tables/CORNER/DEVICE_wW.npz | fingers of each other width W (DEVICE_w2.npz and DEVICE_w4.npz), at the same corners |

`tables.path_of(build, corner, device, width, first)` gives the path, where first is the request's first width. The thirty tables take about 670 MB (25.3 MB an nfet table and 19.5 MB a pfet table).

| array | shape |
|---|---|
| header | a JSON string |
| L, VGS, VDS, VSB | the axes, each rising |
| ID to CSS | (L, VSB, VGS, VDS) |
| STH, SFL | (L, VSB, VGS) |

| header key | content |
|---|---|
| format | 2 |
| kit, device, model | sky130A, nfet or pfet, the kit's model name |
| corner, process, temperature, vdd, res, cap | the corner as locked |
| finger_width, fingers | the finger width in um, and 1 |
| ngspice | the ngspice version (45) |
| units | the unit of each quantity |
| noise | vds = 0.6, frequency = 1000 |
| sign | source-referred magnitudes for both types |

`tables.read(path, kit, device, corner, finger_width)` returns the header and the arrays. It raises TableError, naming the file, when the table is missing, unreadable or of another format, when the header names another kit, device, corner or finger width than asked, when an axis is not rising, when the VGS or VDS axis is not that of the format, or when a quantity has the wrong shape or values that are not finite. A format 1 table, whose VGS axis started at 0 V, is refused with a message that names its format and asks for `rowgm tables`.

## Passives and matching table

`rowgm tables` also writes build/tables/passives.toml, which `passives.read` checks and queries. Nine ngspice processes build it, one thread each and each in its own run folder: the mismatch pairs of each device at each finger width, and one for each setting of the MIM and res_xhigh_po figures. Its first line names its generator, and its header names the format (3), the kit, the ngspice version, the Monte Carlo seed (1), the pair count (500) and the finger widths (widths, the request's finger_widths in order).

| section | content | measured by |
|---|---|---|
| mismatch.DEVICE.wW | for each device and each finger width W (w1, w2 and w4, with p for a point as in w0p42), at each current density and at W x 1 and W x 4 um: gm/ID, overdrive, the sigma of VGS1 - VGS2 of a pair and its slope (times sqrt(W L)), the device slope (the pair's over sqrt(2)), the slope of the threshold that BSIM4 reports, and gate_per_threshold, in mV um | one dc sweep of the gates of 500 pairs at each size, with the drains at 0.6 V, at tt with the kit's mismatch on |
| mim.SETTING | cap_mim_m3_1 capacitance per area (fF/um2) and per perimeter (fF/um) at -40, 27 and 85 C | ac of 10 and 30 um squares |
| xhrpoly.SETTING | res_xhigh_po sheet resistance in ohm per square of drawn width and end resistance in ohm, at each kit width and at -40, 27 and 85 C | op of 10 and 20 um long resistors |

SETTING is nominal, high or low.

### Mismatch

Every device of a pair has its drain held at VDS = 0.6 V by its own source and its gate driven from one node, which the dc sweep steps from 0 to 1.26 V in 20 mV steps (the tables' VDS axis). The gates are not swept below zero, because at tt even the weakest density is reached above VGS = 0, so the passives table did not change when the tables' VGS axis went below zero. A device's VGS at a current is found on its own swept curve, on the monotone cubic of the logarithm of ID against VGS, and its gm/ID and threshold are interpolated at that VGS. The currents are given as densities ID L / W in A per square, in quarter decades from 3e-5 to 9.5e-9 for the nfet (15 densities) and from 1e-5 to 1e-10 for the pfet (21 densities). Every density is read from the same sweep, so all of them see the same draws. gate_per_threshold is the slope of the fit of the pairs' VGS steps to their threshold steps, which is the share of a threshold step that reaches VGS at constant current.

The pairs are not diode-connected, because a diode's drain follows its gate and its output conductance then takes part of each step. In weak inversion a diode's drain also falls to about 0.1 V, out of saturation. A probe of 300 pfet pairs at 1 x 1 um read a share of 0.815 for diodes against 0.942 with the drain held at VSD = 0.4 V at 1e-10 A per square (gm/ID 26), 0.892 against 0.923 at 1e-8 (gm/ID 19.4) and 0.810 against 0.823 at 1e-6. Holding the drain at 0.8 V instead moved the share by 0.4 % at most. The probe was run at 15617bc with a script that is not committed.

The section also holds the pair count, the lengths, VDS (vds), the kit's sw_mm_vth0 (kit_slope) and a reference density (3e-6 A per square for the nfet and 1e-6 for the pfet), at which pair_slope_mean and device_slope_mean are the means of the two sizes. The reader refuses a table of another format, a width of header.widths without its section or a section of a width that header.widths does not list, a section whose width is not that of its name, densities that do not fall, a reference that is not one of them, a row of the wrong length, mean gm/ID values that do not rise from one density to the next, and a share, gm/ID or threshold slope that is not above zero. A run whose threshold slope is under half the kit's sw_mm_vth0 fails, because its mismatch is off.

`passives.read(path, kit, widths)` also refuses a table whose header.widths are not the widths asked for. The sizing and the integrator study ask for their request's finger_widths. Every call takes a finger width, and without one the first width of the table, which is the sizing's own. A width that the table does not hold raises PassivesError naming the device, the width and the widths known.

| call | returns |
|---|---|
| `slope(device, width)` | the device slope in mV um at the reference density |
| `threshold_slope(device, width)` | A_VT, the threshold slope in mV um, as the mean over every density and size |
| `gate_share(device, gm_id, width)` | the share at a gm/ID, on a monotone cubic through the two sizes' means at each density; a gm/ID outside the measured range raises PassivesError naming the device, the value and the width |
| `device_sigma(device, gm_id, area_um2, width)` | the VGS sigma of one device in mV, threshold_slope x gate_share / sqrt(W L) |

The figures at 1 um below are from `.venv/bin/rowgm tables --jobs 4` at f7ea325, and the 1 um sections that `taskset -c 6,7 .venv/bin/rowgm tables` wrote at 3f74380 are equal to them. The gm/ID and share are the means of the two sizes.

| nfet density (A per square) | nfet gm/ID | nfet share | pfet density (A per square) | pfet gm/ID | pfet share |
|---|---|---|---|---|---|
| 3e-5 | 3.53 | 1.070 | 1e-5 | 3.38 | 0.664 |
| 9.5e-6 | 6.57 | 1.016 | 3.2e-6 | 5.42 | 0.743 |
| 3e-6 | 11.35 | 1.002 | 1e-6 | 8.37 | 0.823 |
| 9.5e-7 | 16.79 | 0.998 | 1e-7 | 15.47 | 0.902 |
| 3e-7 | 21.03 | 0.997 | 1e-8 | 19.42 | 0.922 |
| 9.5e-8 | 23.64 | 0.997 | 1e-9 | 23.24 | 0.935 |
| 9.5e-9 | 26.95 | 0.997 | 1e-10 | 25.86 | 0.941 |

The table below gives every width, the 2 and 4 um figures from the run at 3f74380. The slopes are in mV um, and the share and gm/ID range are the means of the two sizes.

| device, at the reference density | W | pair, W x 1 um | pair, W x 4 um | device, mean | threshold alone, mean | share | gm/ID range |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 um | 7.63 | 7.37 | 5.30 | 5.30 | 1.002 | 3.53 to 26.95 |
| nfet_01v8_lvt | 2 um | 7.64 | 7.36 | 5.30 | 5.30 | 1.001 | 3.66 to 27.41 |
| nfet_01v8_lvt | 4 um | 7.64 | 7.34 | 5.29 | 5.30 | 1.000 | 3.74 to 27.89 |
| pfet_01v8_lvt | 1 um | 12.64 | 11.99 | 8.71 | 10.57 | 0.823 | 3.38 to 25.86 |
| pfet_01v8_lvt | 2 um | 13.06 | 12.01 | 8.86 | 10.57 | 0.838 | 3.46 to 24.66 |
| pfet_01v8_lvt | 4 um | 12.92 | 11.96 | 8.80 | 10.57 | 0.832 | 3.56 to 25.28 |

The kit's sw_mm_vth0 is 5.456 mV um for the nfet and 10.89 mV um for the pfet.

The kit's mismatch is a threshold shift only (delvto, sigma = sw_mm_vth0 / sqrt(W L) an instance), and the threshold that BSIM4 reports follows it for both types. Both threshold slopes are 2.9 % under the kit's figure, because both decks draw the same normal values from seed 1, and this lies within the sampling error of a mean of two sizes of 500 pairs (2.2 %). The nfet's VGS follows its threshold to within 0.4 % from gm/ID 11 up, and moves by up to 1.07 of it in strong inversion. The pfet's VGS moves by 0.82 of its threshold step at the reference density, by 0.66 in strong inversion and by 0.92 to 0.94 at the gm/ID of 19 to 26 where the input pair runs. The input pair must therefore be budgeted with `device_sigma` at its own gm/ID, and not with `slope`. The pfet's measured range ends at gm/ID 25.86, because its least density already carries 25 pA at 4 um, of which the drain junction and gmin take 2.4 %.

The pairs of every width draw the same normal values from the seed, so their threshold slopes agree to within 1e-6 and the widths differ by the models alone. The nfet's device slope at 2 and 4 um lies within 0.2 % of its 1 um figure. The pfet's lies 1.8 % and 1.1 % above it, because its VGS follows more of each threshold step (a share of 0.838 and 0.832 at the reference density, against 0.823). At 2 um the pfet's measured range ends at gm/ID 24.66, under the 25 that the input pair may take, so `gate_share` at 2 um refuses a pfet above it. The kit's pfet at 2 um and L of 1 um or less tops out at gm/ID 24.45 at tt (the peak of the 2 um table at VSD = 0.6 V and VSB = 0, read from the tables of 3f74380 by a script that is not committed), against 27.45 at 1 um and 25.87 at 4 um. This is a listed miss (rowgm:tables:pfet_share_range).

| setting | MIM area | MIM perimeter | xhigh_po sheet at 1.41 um, ngspice | model at -40 C | model at 27 C | model at 85 C |
|---|---|---|---|---|---|---|
| nominal | 2.000 fF/um2 | 0.152 fF/um | 2083 ohm | 2441 ohm | 2073 ohm | 1794 ohm |
| high | 2.230 fF/um2 | 0.278 fF/um | 2395 ohm | 2830 ohm | 2383 ohm | 2042 ohm |
| low | 1.780 fF/um2 | 0.049 fF/um | 1770 ohm | 2058 ohm | 1762 ohm | 1541 ohm |

The MIM model has no temperature term, and the three temperatures give equal values. ngspice drops the temperature coefficient of the res_xhigh_po body, which the kit models as a behavioural resistor, so the simulated sheet is the same at every temperature. The table keeps that sheet (what the benches simulate) beside the model's sheet, which applies the tc1, tc2 and tnom of the kit's body model, read from the kit's model file and evaluated by ngspice at the setting. The end resistance is as ngspice gives it, with the heads' own temperature coefficient. It is defined by R = sheet L / W + 2 end for a drawn length L and width W, so it also holds the shortening of the body and is negative at the 0.35 um width. The build fails if ngspice's sheet ever moves by more than 0.1 % with temperature, because the model sheet would then apply the coefficient twice.

## Lookup

`lookup.Device` opens one table and answers a finger's questions at a length, VDS and VSB: the quantities at a VGS, the bias at a gm/ID (VGS with every quantity there), the finger count for a current at a gm/ID (the nearest whole count, at least one), ID/W, gm/gds, fT = gm / (2 pi CGG) and VDSAT at a gm/ID, and the on-resistance VDS/ID of a switch at a VGS and a small VDS (20 mV by default). Noise densities are looked up at the table's noise VDS.

| axis | interpolation |
|---|---|
| L | none: only the table's lengths are accepted |
| VSB | cubic through the four body voltages, of the logarithm where the quantity is positive |
| VDS, VGS | monotone cubic (Fritsch-Carlson) |
| gm/ID | monotone cubic of VGS against gm/ID, on the side of the curve above its peak |

The peak of gm/ID is where the steady fall that ends at the top of the VGS axis begins, and not the largest value of the curve. Below zero, in deep weak inversion, gm/ID is flat, and at ss_cold its values rise and fall by up to 6e-8 of their size. On 360 grid curves of the ss_cold tables the largest value lies at VGS = -0.3 V while the steady fall begins between -0.28 and -0.2 V, and bias() would fail on those curves if it took the largest value as the peak, as it did with format 1. At the lengths and the drain and body voltages of the direct operating points below, bias() at gm/ID 5 to 20 gives the VGS and ID that the lookup at 7343eb6 gave on its format 1 tables, to within 1e-9 (tests/test_tables.py).

The kit's models start a new parameter set (bin) at most of the table's lengths, so a quantity jumps at a grid length and a curve drawn between two grid lengths crosses a bin that neither end belongs to. A probe at lengths between the grid's (0.3, 0.6, 1.2, 2.5 and 5 um) against direct operating points missed by up to 5.3 % in ID and 7.7 % in gds, so lengths are chosen from the grid. In the same probe a linear step in VSB missed ID by up to 12 % in moderate inversion, and a linear step in VDS missed gds by 2.2 % at the edge of saturation, so both are curved as above. The probe was run on the tables of 0f1f198 and is not committed.

With the fourth body voltage, a cubic through all four was compared with a quadratic through the three nearest, against direct operating points at VSB 0.13, 0.31, 0.45 and 0.55 V. The points were the 7 x 0.75 um nfet and the 5 x 1.5 um pfet of the second looks at tt, the 3 x 0.35 um pfet at ss_cold, a 3 x 2 um nfet at ss, a 2 x 4 um pfet in weak inversion at ff, and the top-plate switch's bias (2 x 0.15 um nfet at VDS = 0.02 V, with VGS = 0.75 V at tt and 0.69 V at ss_cold). The cubic missed ID, gm and gds by at most 0.11 % and the quadratic by at most 0.20 %. The quadratic also jumps at 0.3 V, where its three points change, by up to 1.4 % in ID, 2.5 % in gm and 3.8 % in gds over all the tables, and neither overshoots the grid values by more than 0.24 %. The lookup therefore takes the cubic. The weak-inversion pfet (0.07 to 1 nA) is left out of both figures. It missed ID by up to 3.2 % (cubic) and 3.3 % (quadratic), because the operating point's drain current holds the drain junction's current (ibd, 1.3 pA at VSD = 0.66 V and VSB = 0.6 V), which the table's ID (BSIM4's id) does not. This probe was run at f275827 on the tables of that commit and is not committed.

A value outside an axis, a length between the grid's and a gm/ID beyond the curve raise TableError with the axis and the value (for example "VGS -0.32 V is outside the table's -0.3 to 1.26 V"), and nothing is extrapolated.

## Second looks

Each kind of table figure is compared once with a second ngspice run of another circuit, in tests/test_tables.py. The figures are from `.venv/bin/python -m pytest -s -q tests/test_tables.py` at 3113abd, on tables that `.venv/bin/rowgm tables --jobs 4` built at 4c465fd. They are the same as at f275827, before the VGS axis went below zero.

| figure | second run | points | largest difference |
|---|---|---|---|
| ID, gm, gds of N fingers | op of N one-finger instances, as the netlister writes them, at a bias off the grid (VGS, VDS and VSB between grid points) | 7 x 0.75 um nfet and 5 x 1.5 um pfet at tt, 3 x 0.35 um pfet at ss_cold, 2 x 0.15 um nfet in triode at VSB = 0, the top-plate switch's bias (2 x 0.15 um nfet at VSB = 0.45 V and VDS = 0.02 V, VGS = 0.75 V at tt and 0.69 V at ss_cold), and the input pair below zero at ff_hot (750 x 0.35 um pfet at VSG = -0.05 V, VSD = 0.33 V and VSB = 0, 0.01 % or less) | 0.10 % (gds of the switch at ss_cold) |
| pfet sign convention | the same op, of the pfet with negative voltages | as above | as above |
| CGG and CDD | ac current into the gate or drain at 1 MHz | three points, one in triode | 1.07 % (CDD in triode) |
| STH | noise analysis of a finger with its drain loaded by 100 kOhm, read as a voltage there | nfet and pfet at tt, and the 0.35 um pfet at ff_hot at VSG = -0.05 V (0.01 %), all at VDS 0.6 V | 0.09 % |
| mismatch slope | hand calculation, sqrt(2) x 5.456 mV um for the nfet pair at 1 x 1 um and the reference density (tests/test_passives.py, on the table of `rowgm tables --jobs 4` at f7ea325) | 500 pairs | 1.1 % |
| pfet gate share and device sigma | op of pfet pairs at a fixed current, with source and body at 1.2 V and each drain held at VSD = 0.4 V by an ideal amplifier on its gate, 1 x 2 um at 2.5e-8 A per square (gm/ID 18.3), seed 7, against sqrt(2) x `device_sigma` (`.venv/bin/python -m pytest -s -q tests/test_passives.py` at f7ea325, on the table of the row above) | 400 pairs | 0.2 %, within a bound of 12.6 % (three standard errors of this run's sigma and of the table's threshold slope) |
| MIM area and xhigh_po sheet | the kit's ca and dw, and the body's formula (tests/test_passives.py, on the table of `rowgm tables` at e3448b5) | every setting | within 3 % and 0.1 % |

The 2 and 4 um tables and mismatch pairs have second looks of their own, with the same circuits and bounds: 2 % for ID, gm, gds, CGG and CDD, 3 % for STH, 10 % for the nfet slope and three standard errors for the pfet's sigma. The points include the wide fingers at the lengths of their families, the sinks' nfet at 1 um and the input pair's pfet at 0.35 um. The figures are from `taskset -c 0 .venv/bin/python -m pytest -s -q tests/test_tables.py tests/test_passives.py` at 3f74380, on the tables that `taskset -c 6,7 .venv/bin/rowgm tables` built at that commit, and the same run gives the 1 um figures above unchanged.

| figure | points at 2 um | points at 4 um | largest difference |
|---|---|---|---|
| ID, gm, gds of N fingers, and the pfet's sign convention | 5 x 1 um nfet at tt, 3 x 4 um nfet at ss_cold, 4 x 1.5 um pfet at ss | 5 x 1 um nfet and 6 x 0.35 um pfet at tt, 3 x 0.35 um pfet at ss_cold, 190 x 0.35 um pfet at ff_hot at VSG = -0.05 V, VSD = 0.33 V and VSB = 0 | 0.05 % (ID of the 3 x 4 um nfet at ss_cold, gm of the 5 x 1 um nfet at tt with 4 um fingers) |
| CGG and CDD | 1 um nfet at tt, 1.5 um pfet at ss | 1 um nfet in triode at tt, 0.35 um pfet at ss_cold | 1.07 % (CDD in triode, as with 1 um fingers) |
| STH | 1 um nfet at tt, 1.5 um pfet at ss_cold (VSG = 0.73 V) | 1 um nfet and 0.35 um pfet at tt, 0.35 um pfet at ff_hot (VSG = -0.05 V) | 1.09 % (the 0.35 um pfet at tt) |
| nfet pair slope, against sqrt(2) x 5.456 mV um | W x 1 um, 500 pairs: 7.636 mV um | W x 1 um, 500 pairs: 7.639 mV um | 1.0 % |
| pfet device sigma, against the constant-current pairs | 400 pairs of 2 x 2 um at gm/ID 18.31: 6.829 mV against 6.879 mV | 400 pairs of 4 x 2 um at gm/ID 18.34: 4.809 mV against 4.845 mV | 0.7 %, within 12.6 % |

A point is written as fingers x L, or as L for one finger, each finger at the column's width. Lookups at 2 and 4 um (the bias at gm/ID 12 at two lengths of each device) are also made at every table corner, and the pfet tables of every width hold source-referred magnitudes.

## Finger width

The kit's models change with each instance's width, so a 2 um finger is not two 1 um fingers. Over gm/ID 5 to 20 and VDS 0.2 to 1 V at the same bias, the 2 um nfet's ID is 5 to 60 % higher than twice the 1 um table's and its gds 17 % lower to 100 % higher, and the pfet's ID 55 % lower to 6 % higher and its gds 67 % lower to 51 % higher (the run of `pytest -s` at 3f74380 above, as at f275827). A design therefore takes only widths that have their own tables, and each mirror family takes one of them.

The design request lists the widths in finger_widths, the sizing's own width first (`Request.finger_width`), and the tables and the mismatch pairs are built at every one, each with its own second looks. Each width must be at least 0.42 um and on the 5 nm grid, and no width may be given twice. A missing or bad list stops `rowgm tables` with a message that names finger_widths, and the former keys finger_width, tables.scaling_width and tables.scaling_corner are refused by name. The request lists 1, 2 and 4 um. The kit bins both devices at W = 0.42, 1, 3, 5 and 7 um (the pfet also at 0.55 um), so 2 and 4 um lie inside bins and not on their edges.

A device of N fingers is drawn and netlisted as N instances at its table's width with nf = 1, which the direct operating points above match at every width. The comparison of the 2 um table with twice the 1 um table stays in the tests as a listed miss (rowgm:tables:finger_scaling).

## Charts

`make charts` draws three charts for each device from the tables of the first width (1 um), at VDS = 0.6 V and VSB = 0. Each shows the four locked corners (line style) and four lengths (colour): the least length of the device, 0.5, 1 and 4 um. The Description text chunk of every PNG says that it is generated, by which command, and from which tables. The charts below were drawn by `make charts` at commit 4c465fd, so their gate axis starts at -0.3 V.

![nfet gm/ID against VGS](tables/nfet_gmid_vgs.png)
![nfet ID/W against gm/ID](tables/nfet_idw_gmid.png)
![nfet gm/gds against gm/ID](tables/nfet_gain_gmid.png)

![pfet gm/ID against VSG](tables/pfet_gmid_vgs.png)
![pfet ID/W against gm/ID](tables/pfet_idw_gmid.png)
![pfet gm/gds against gm/ID](tables/pfet_gain_gmid.png)

## Benchmark

`make tables-benchmark` builds the tables at every finger width of the request in two ways with the same number of workers: as above, and with one ngspice process for each (L, VSB) point, 1380 processes in all at three widths (552 at one width with ff_hot, 460 for the ten tables without it, 345 with three body voltages). Its whole build holds the transistor tables alone, without the passives runs that `rowgm tables` adds. A point's deck is made by the same code as the table's and holds one instance, that point's 79 noise runs and its one dc sweep. The two ways alternate for three rounds, and the median wall times include writing the tables. The benchmark then compares every array of the two builds.

| workers | nproc | body voltages | whole build (s) | one process a point (s) | ratio |
|---|---|---|---|---|---|
| 8 | 8 | 3 | 5.9 (4.9 to 7.1) | 19.2 (17.8 to 20.6) | 3.2 |
| 2 | 2 | 3 | 13.9 (12.1 to 15.4) | 54.9 (53.7 to 55.2) | 3.9 |
| 2 | 2 | 4 | 17.0 (15.3 to 23.7) | 69.5 (61.0 to 102.4) | 4.1 |
| 4 | 8 | 4, VGS from -0.3 V | 11.2 (11.2 to 11.6) | 40.0 (39.3 to 40.8) | 3.6 |
| 2 | 2 | 4, VGS from -0.3 V, widths 1, 2 and 4 um | 65.2 (63.6 to 89.2) | 225.7 (225.2 to 258.7) | 3.5 |

The first two rows are from commit 715301e, ngspice 45, one run each of `make tables-benchmark` and `taskset -c 0,1 make tables-benchmark` on the same 8-core machine, one after the other. The third row is from one run of `taskset -c 4,5 make tables-benchmark` at f275827, while other work ran on cores 0 to 3 (load average 3.8 to 6.1), and its first round is the slowest of both ways. The 8-worker run was not repeated with four body voltages. The fourth row is from one run of `JOBS=4 make tables-benchmark` at 3113abd, with the format 2 axis and ff_hot, while other work ran on the machine (load average 2.1 to 3.9). The fifth row is from one run of `taskset -c 6,7 make tables-benchmark` at 3f74380, with the thirty tables of the three widths, while other work ran on the machine (load average 2.1 to 3.3), and its first round is the slowest of both ways. The range in parentheses is over the three rounds. The ratio is that of the medians.

The two builds are not equal to within float rounding. At VDS above 0, every quantity agrees to within 4e-10 of its largest value in the table, and 63 % (SFL) to 98 % (VTH) of the values are bit-identical. These differences are far inside the simulator's convergence tolerances, but larger than rounding. At VDS = 0, where each VDS sweep starts, CGS, CGB, CDD and CSS differ by up to 0.2 % of their largest value (CGB of ss nfet, L = 4 um, VSB = 0.2 V, VGS = 0). The run at f275827 gives the same figures. With the format 2 axis (the run at 3113abd) the values at VDS above 0 agree to within 3.5e-10 of the largest value and 68 % (SFL) to 98 % (VTH) of them are bit-identical, while at VDS = 0 the capacitances differ by up to 0.61 % (CGB of ss nfet, L = 8 um, VSB = 0, VGS = 0). With the three widths (the run at 3f74380) the values at VDS above 0 agree to within 4.5e-8 of the largest value, where ID and GMB of the tt nfet at 4 um (L = 0.35 um, VSB = 0.4 V, VGS = 1.2 V, VDS = 0.04 V) differ most, and 69 % (SFL) to 98 % (VTH) of them are bit-identical. At VDS = 0 the capacitances differ by up to 0.61 % as before, at the same point of the 1 um table. For the 8 um nfet at tt and VSB = 0.2 V, a deck of the 13 nfet instances gives the whole build's CGB at VGS = VDS = 0, and a deck of that one instance gives the per-point value, also when its sweep starts at VDS = -20 mV. The capacitances at VDS = 0 therefore depend on the instances that share the netlist. The benchmark passes when the two builds agree within 1e-6 of each quantity's largest value at VDS above 0 and within 1 % at VDS = 0, and exits with status 1 otherwise.
