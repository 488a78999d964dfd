# Amplifier layout

`rowgm views` draws the amplifier from designs/ota/point.toml as one flat cell, ota, in build/gds/ota.gds. The transistors are placed in horizontal rows stacked in one column. A routing channel of vertical met2 tracks, one a net, runs along the left side of the rows, and the nulling resistor and the compensation capacitor sit below the last row. Every pin is a met2 label with a pin shape at the top end of its track.

## Rows

A row is a run of fingers of one device type and one finger width with shared source and drain diffusion. Every finger has its own poly contact just off the diffusion, and every source or drain column has a li1 stripe to its net's met1 rail. Rails run the full length of the row, above and below the diffusion, one a net. The tap runs under the outermost rail below, which is the bulk net's. Rows are cut at 50 um of diffusion, so the large devices take several rows. A row of small devices holds one finger width, so the bias and power-down devices at 1 um and those of a 2 um family take rows of their own.

| rows | devices | finger width | well |
|---|---|---|---|
| 5 | m1 and m2, interdigitated with a dummy at each end | 2 um | own n-well, tied to tail |
| 1 | mtail | 2 um | shared n-well, tied to VDD |
| 2 | m5a and m5b, interdigitated with dummies | 1 um | shared n-well |
| 1 | m6a, m6b | 1 um | shared n-well |
| 2 | minvp, msw, moffbp, mcpd, moffcp, moffoa, moffout, mofftail, mofffa, mofffb, moffpa (1 um); mbpd, mcn (2 um) | 1 and 2 um | shared n-well |
| 3 | m8 | 2 um | shared n-well |
| 4 | m3a and m3b, interdigitated with dummies | 2 um | substrate, tapped to VSS |
| 1 | m4a, m4b | 1 um | substrate |
| 2 | minvn, moffbn, mcnd, moffcn, moffob, moffpb (1 um); mref, mbp, mcp (2 um) | 1 and 2 um | substrate |
| 1 | m7 | 2 um | substrate |

The matched pairs (m1 and m2, m3a and m3b, m5a and m5b) are interdigitated in pairs of fingers in ABBA order. Each end of such a row has a dummy whose gate, source and drain are all on one net, so that LVS drops it. Every row of a matched pair but the last holds whole pairs of fingers of each device, and an odd finger goes to the last row only, so that a row begins and ends on the common source and its dummies tie to the source (tail in the pair's rows, VSS and VDD in the sinks' and the mirror's). A dummy tied to a drain would sit on a folding node, and Magic gives a dummy whose source and drain are one node that node's whole diffusion area and perimeter a second time (see Finger widths). The two drains of a pair are railed on opposite sides of the row, because the first layout put both drain rails of the pair and of the sinks side by side, and the folding nodes, which swing in opposite phase, coupled through 114 fF.

Each input's rail sits on the side of the other device's drain: in the pair's rows fb and INN are railed above the diffusion and fa and INP below, so that the wiring couples INP to fa and INN to fb. A rise at INP lowers m1's current into fb, and wiring from INP to fb carries the opposite sign into fb, a feedforward path that adds a right-half-plane zero; wiring from INP to fa carries the sign of m2's own current. In the sink rows and the pair's rows the folding nodes' rails keep a free slot on their outer side, so that the next rail sits one more pitch away. With the sized point of 93a2255 (designs/ota/sized/point.toml at 54d59a8) drawn on a copy of commit 54d59a8, where INP's rail lay next to fb's, `signoff sim signoff/ota.toml ac --corner ff` read a phase margin of 56.2 degrees at ff and 50.1 degrees at ff, 85 C, 1.14 V, against 80.9 and 72.4 degrees on the schematic (the same command with --schematic). ngspice runs of the ac bench at ff on edited copies of that extracted netlist gave 74.7 degrees with every wiring capacitance removed, 75.5 with only those on fb removed, and 65.9 with only the 118 fF between INP and fb removed; the drain junctions (ad, as, pd and ps of every finger, which the schematic's instances leave out) took 3.9 degrees. With the inputs' rails swapped, the same command read 62.3 and 55.2 degrees, INP to fb falling to 18 fF; with the free slots, 64.2 and 57.0 degrees, the wiring from fb to VSS falling from 179 to 120 fF and from INN to fb from 102 to 61 fF.

The wells of the rows in one group are merged into one rectangle. Rows of one group are placed 0.4 um apart, and the three groups (the pair's well, the VDD well and the substrate) 1.3 um apart, so that the pair's well clears the VDD well by more than the 1.27 um that unmerged wells need.

## Finger widths

Each mirror family is drawn at one finger width, because the kit's models change with the width of each instance and a ratio between fingers of two widths would rest on that binning, which moves with the corner. A family is a diode with every transistor of its kind that takes its gate, or a matched pair: mref with mbp, mcp, m3a and m3b; mbpd with mcn, mtail and m8; mcnd with m4a and m4b; mcpd with m6a and m6b; m1 with m2; m5a with m5b. A device entry of the design point may give its own `width`, and `rowgm views` refuses a point whose family holds two widths. The netlister writes one kit instance a finger at the device's width, and the device's rows draw fingers of that width.

The hand-sized point was redrawn with the input pair, the vbn and vbp families and m7 at 2 um, and every other device at 1 um, by

    rowgm convert --point tests/cases/convert/hand_1um.toml --width m1=2 --width m3a=2 --width m8=2 --width m7=2 --load designs/integrator/load.toml --output designs/ota/point.toml

at ea5abc3. `rowgm convert` runs an operating point of the point's schematic at tt (the ac bench's dc point, OUT at VDD/2 through the bench's dc feedback and IBIAS through the benches' pfet mirror) and solves each moved device's fingers from the tt table at its new width, at its present current and terminal voltages. A diode's count is tried within 25 % of the count that keeps its VGS, each copy is solved at the VGS that the diode's count then gives, and the counts whose currents stray least from the present ones are kept, because rounding the diode alone put mcp's 6 fingers at 2 of 2 um, 19 % under its current. A device of a matched pair takes the nearest even count, so that its rows hold whole pairs. The command then runs the operating point of the new point and prints every device's current before and after. The point's load section comes from the integrator's load view of the new point (`rowgm integrator` on it), taken as the sizing takes it.

| device | fingers at 1 um | fingers now | width now (um) | current at 1 um (uA) | current now (uA) |
|---|---|---|---|---|---|
| m1, m2 | 256 | 134 | 2 | 10.59, 10.64 | 10.56, 10.60 |
| m3a, m3b | 120 | 60 | 2 | 22.74, 22.72 | 22.93, 22.92 |
| mref | 24 | 12 | 2 | 4.882 | 4.884 |
| mbp | 12 | 6 | 2 | 2.618 | 2.611 |
| mcp | 6 | 3 | 2 | 1.190 | 1.196 |
| mtail | 48 | 32 | 2 | 21.23 | 21.16 |
| mbpd, mcn | 6 | 4 | 2 | 2.618, 2.484 | 2.611, 2.480 |
| m8, m7 | 132, 60 | 88, 27 | 2 | 58.62 | 58.43 |
| m4, m5, m6 (each side) | 20 | 20 | 1 | 12.10, 12.14 | 12.32, 12.36 |

The currents are from the two operating points of that command. Every current is within 2 % of its value at 1 um, the folding branches rising by 1.9 % because the sinks rose and the pair fell. The widths follow from what a finger carries at each width. At VDS = 0.5 V and VGS of 0.2 to 0.6 V at tt, a pfet finger at L = 0.35 um carries 0.96 to 0.98 times as much a micron at 2 um as at 1 um and 0.67 to 0.95 times at 4 um, a pfet at L = 1 um 0.54 to 0.84 times at 2 um and 0.34 to 0.72 at 4 um, and an nfet at L = 0.5 or 1 um 1.10 to 1.37 times at 2 and 4 um (lookups in the tt tables of `rowgm tables` at ea5abc3). A pair at 4 um therefore needs 1.6 times the width of the 1 um pair at the same current and gm/ID, and adds that much junction to the folding nodes, while at 2 um it keeps the width. Trials of other widths, each converted the same way on copies of the working tree before ea5abc3 with its layout code, where every matched count came out even (and with the 1 um point's load section, which the ac bench does not read) and run with `signoff sim signoff/ota.toml ac` and the same command with --schematic, gave these figures over every point of the ac rows.

| widths (um): pair, vbn family, vbp family, m7 | least extracted phase margin (deg) | largest loss to the extraction (deg) | offset sigma by hand at tt (mV) |
|---|---|---|---|
| 1, 1, 1, 1 (the point of 0f7b208) | 73.68 | 10.81 | 2.81 |
| 2, 2, 2, 2 (the point drawn now) | 75.26 | 8.19 | 2.86 |
| 2, 2, 2, 2, sinks at 59 fingers | 74.66 | 9.05 | 2.84 |
| 2, 4, 2, 1 | 75.57 | 7.54 | 3.11 |
| 2, 4, 2, 2 | 75.75 | 7.33 | 3.11 |
| 4, 4, 2, 1 | 73.12 | 8.55 | 2.81 |

The first row is from `make test` at 0f7b208 and `signoff sim signoff/ota.toml ac --schematic` on the same tree. The offset sigma by hand is what `rowgm convert` prints: sqrt(2) times each matched device's VGS sigma from the passives table at its own finger width and gm/ID, the sinks and the mirror referred to the input through their gm over gm1, at the operating point of the schematic. The sinks at 4 um gain about half a degree, and their area falls to two thirds at the same current, which raises the offset by hand from 2.86 to 3.11 mV. The offset row is missed already, so the sinks stay at 2 um, where the offset by hand keeps its value at 1 um. With 59 fingers each, the sinks' last row ends on a drain and its dummy sits on a folding node, which cost 0.6 degrees.

Magic's extraction, as the sign-off runs it, gives every dummy (a transistor whose gate, source and drain are one node) the whole source and drain area and perimeter of that node once more, beside the shares that it gives each real finger. In a trial with the pair's 134 fingers of 2 um in rows of odd counts, each folding node carried 8 dummies, and one of them took as = 55.4 um2 and ps = 350 um, against 50.9 um2 and 319 um for the 134 drains of m2 itself. The dummies of the point drawn now sit on tail, VSS and VDD only. On tail one of them takes as = 121.6 um2 and ps = 784 um, beside the 111 um2 of tail's real diffusion (build/signoff/ota/netlists/ota.spice of `signoff run signoff/ota.toml` on the tree of ea5abc3), so the simulated tail carries its junction twice. The pending list keeps this as a tool row (rowgm:pex:dummy_diffusion), and tests/test_layout_ota.py holds the pair's dummies on tail.

## Channel

Each rail is extended in met1 across the channel to its net's track, with one via. The tracks are 260 nm wide on a 600 nm pitch. From the rows outwards they are VDD, VSS, INP, vbp, INN, vbn, tail, vcn, fa, vcp, fb, pdb, oa, PD, ob, IBIAS, OUT, cz, pa and pb, so that each of the folding nodes and the first stage's outputs sits between quiet tracks.

## Resistor and capacitor

Rz is one sky130_fd_pr__res_xhigh_po_1p41 with a vertical body of 2.8 um and a 2.16 um head at each end, each head holding two 0.19 x 2 um contact slots. It sits on the substrate, so its third terminal is VSS. Sign-off's LVS compares the resistor by its two ends only and not its body, so `rowgm resistors` compares the third terminal and the length of every poly resistor in Magic's extracted netlist with the schematic. The pending list keeps this open as a tool row.

Cc is a 25 x 25 um cap_mim_m3_1. The top plate is contacted through a via3 array to a met4 plate and brought down beside the capacitor to met1, at a met3 pad 1.34 um from the capm. The bottom plate is reached through a met3 tab on its left side.

## Results

The figures below are from `signoff run signoff/ota.toml` on the tree of commit ea5abc3, run in the working copy with the same files, and from `signoff sim signoff/ota.toml op ac slew --schematic` on the same tree. DRC has no marker in the kit's KLayout deck or in Magic's full rules, and LVS matches the 707 devices and the 7 ports. The figures of the 1 um point are from `make test` at 0f7b208 and `signoff sim signoff/ota.toml ac --schematic` on that tree.

| figure | at 1 um (0f7b208) | now |
|---|---|---|
| bounding box | 10438 um2 | 8570 um2 |
| transistor fingers | 1187, with 34 dummies | 705, with 22 dummies |
| wiring capacitance (Magic, c only) | 1609 fF | 1178 fF |
| largest loss of phase margin to the extraction, over the ac rows | 10.81 deg (ff) | 8.19 deg (ff) |
| least extracted phase margin | 73.68 deg (ff, 85 C, 1.14 V) | 75.26 deg (ff, 85 C, 1.14 V) |

| point | gain at 1 um (dB) | gain now (dB) | unity-gain frequency at 1 um, schematic / extracted (MHz) | now (MHz) | phase margin at 1 um, schematic / extracted (deg) | now (deg) |
|---|---|---|---|---|---|---|
| tt (27 C, 1.2 V) | 82.62 | 81.52 | 25.25 / 22.94 | 24.53 / 22.65 | 91.12 / 80.67 | 91.20 / 83.42 |
| ss (85 C, 1.14 V) | 78.74 | 77.42 | 20.54 / 18.83 | 19.11 / 17.82 | 94.55 / 84.58 | 94.51 / 87.38 |
| ss_cold (-40 C, 1.14 V) | 79.66 | 79.42 | 20.01 / 18.55 | 21.05 / 19.65 | 98.59 / 90.16 | 99.15 / 92.53 |
| ff (-40 C, 1.26 V) | 85.41 | 84.44 | 30.40 / 27.37 | 30.44 / 27.84 | 87.00 / 76.18 | 87.09 / 78.90 |
| tt, -40 C, 1.14 V | 81.76 | 81.15 | 23.95 / 21.97 | 24.61 / 22.80 | 93.10 / 83.80 | 93.36 / 86.20 |
| tt, -40 C, 1.26 V | 84.68 | 83.97 | 27.27 / 24.75 | 27.90 / 25.67 | 94.45 / 83.96 | 94.63 / 86.59 |
| tt, 85 C, 1.14 V | 77.29 | 75.77 | 22.44 / 20.45 | 20.89 / 19.38 | 88.04 / 77.92 | 88.08 / 80.80 |
| tt, 85 C, 1.26 V | 77.61 | 76.26 | 23.93 / 21.70 | 22.19 / 20.52 | 88.83 / 78.16 | 88.86 / 81.19 |
| ss, -40 C, 1.26 V | 83.16 | 82.75 | 23.97 / 21.94 | 25.17 / 23.30 | 100.73 / 90.82 | 101.13 / 93.39 |
| ss, 85 C, 1.26 V | 80.92 | 79.53 | 22.67 / 20.62 | 20.94 / 19.45 | 95.63 / 84.81 | 95.61 / 87.88 |
| ff, -40 C, 1.14 V | 83.04 | 82.12 | 27.57 / 25.03 | 27.75 / 25.51 | 86.16 / 76.35 | 86.28 / 78.81 |
| ff, 85 C, 1.14 V | 68.43 | 68.72 | 20.73 / 18.99 | 20.25 / 18.75 | 82.09 / 73.68 | 81.73 / 75.26 |
| ff, 85 C, 1.26 V | 64.88 | 66.33 | 20.04 / 18.40 | 20.13 / 18.66 | 83.30 / 75.31 | 82.66 / 76.27 |

The gain is the same on the schematic and the extraction to within 0.01 dB at every point. The points of ss_cold's at list are those of ss, and are not repeated. The extraction now takes 6.4 to 8.2 degrees of phase margin and 6.6 to 8.6 % of the unity-gain frequency, against 8.0 to 10.8 degrees and 7.3 to 10.0 % with 1 um fingers, and the rowgm architecture's budget of 5 degrees (Layout) is still missed at every point. The layout by signal flow is to close it. On the schematic the wide fingers moved the gain by -1.5 to +1.5 dB and the unity-gain frequency by -7.0 to +5.2 %, because the 2 um fingers of the pair, the sinks and m7 differ from twice a 1 um finger at the same current.

| corner | slew, lower edge (V/us) | quiescent current (uA) |
|---|---|---|
| tt | 13.75 (falling) | 117.0 |
| ss | 11.45 (falling) | 114.7 |
| ss_cold | 8.99 (falling) | 96.2 |
| ff | 16.11 (falling) | 117.3 |

The slew row misses at ss_cold, at 8.99 against 8.79 V/us with 1 um fingers, and stays in the pending list. The first-cut document shows where the tail current goes on that edge. The power-down current is at most 0.339 uA over its 16 points, against 0.348 uA before. Over -40 and 85 C and 1.14 and 1.26 V at every corner, the gain falls to 66.3 dB (ff, 85 C, 1.26 V), the unity-gain frequency to 17.8 MHz (ss, 85 C, 1.14 V), and the phase margin to 75.3 degrees (ff, 85 C, 1.14 V). The offset row has 5 of its 40 samples at tt outside 5 mV (sigma 3.29 mV, worst +6.81 mV), against 6 of 40 (sigma 3.16 mV) before, and stays in the pending list; the point's schematic reads sigma 2.74 mV with 3 outside (`signoff sim signoff/ota.toml offset --schematic --samples 40` on the tree of ea5abc3), and `rowgm convert` gives 2.86 mV by hand. The bounding box misses the 5000 um2 stretch row, which stays in the pending list too.

The five power-down pulls added at commit 4d77186 (mofftail, mofffa, mofffb and moffpa in the pfet bias row, moffpb in the nfet bias row) lengthened the column by 2.0 um. Against `bash .ci/run` at commit 88ee272, before the pulls, they lowered the phase margin by 0.35 to 0.55 degrees and raised the unity-gain frequency by 0.12 to 0.25 %. Gain and quiescent current did not move.

The first layout, with Rz at 1.3 um and the drain rails side by side, had a phase margin of 56.6 degrees at ff on the extracted netlist, against 70.7 degrees on the schematic. That figure is from `signoff run signoff/ota.toml` on a copy of the working tree on top of commit 717090e, and that first layout was never committed. ngspice runs of the ac bench at ff on edited copies of its extracted netlist showed where the margin went. Removing the wiring capacitance of fa and fb alone brought back 9 degrees, and removing all wiring 11 degrees. Separating the drain rails and the tracks recovered 1.8 degrees. Lengthening Rz from 1.3 to 2.8 um, from 1.97 to 4.18 kOhm at tt (an ngspice operating point of the kit's model), moves the compensation zero 1/(2 pi Cc (Rz - 1/gm7)) from about 116 MHz to about 38 MHz at tt by hand, with 1/gm7 of 884 ohm from the first cut's operating point. The first cut's hand model puts the zero at 29 to 51 MHz over the corners, above the unity-gain frequency at each, and the extracted runs give the margins in the table.

## Wiring table

The sizing takes the wiring of each net from designs/ota/wiring.toml, a table of the extracted layout that is committed because in a clean clone `rowgm size` runs before any extraction. `make wiring` writes it with `rowgm wiring write` from the sign-off's extracted netlist (build/signoff/ota/netlists/ota.spice), and its first line names the generator and the netlist. It runs outside CI, after a sign-off of a layout that moved the wiring, and the table is committed with that layout.

For every net of the cell the table holds its wiring capacitance, its finger terminals, the wiring for each finger terminal and its couplings. Every wiring capacitance (a C line, which the extraction names CwN, with VSS as an ordinary net) is counted once on each of its two nets. The finger terminals are the gate, drain and source terminals on the net of every extracted transistor. Dummies (a transistor with gate, drain and source on one net) are not counted, because the schematic has none and the sizing's model counts the schematic's terminals, and they are given as a count of their own. Each net lists its four largest couplings, and the couplings from INP and INN to fa and fb and from fa to fb are always listed, at zero where the netlist has none. A netlist line that is not a comment, a `.subckt` or `.ends` line, a wiring capacitance or a kit device with its full set of terminals stops the command with the file and line, as does a netlist without any wiring capacitance.

The table committed now was written by `make wiring` (`rowgm wiring write --netlist build/signoff/ota/netlists/ota.spice`) after `signoff run signoff/ota.toml --only pex` on the tree of ea5abc3, which draws the point at the families' widths. It holds 1178 fF of wiring in 147 capacitances, and 22 dummies beside the 705 fingers of the schematic. The column at 1 um is the table of the same command on the netlist of `signoff extract signoff/ota.toml` at 0f7b208, which holds 1609 fF in 148 capacitances and 34 dummies.

| net | wiring at 1 um (fF) | wiring now (fF) | finger terminals now | dummies now | a terminal now (fF) | largest couplings now (fF) |
|---|---|---|---|---|---|---|
| VSS | 712.4 | 541.9 | 174 | 8 | 3.114 | VDD 197.1, tail 141.6, vbn 61.9, fb 27.8 |
| VDD | 381.4 | 344.2 | 179 | 4 | 1.923 | VSS 197.1, vbp 49.0, OUT 26.4, oa 17.8 |
| tail | 509.8 | 320.2 | 301 | 10 | 1.064 | VSS 141.6, INP 68.7, INN 37.0, fa 28.2 |
| OUT | 158.8 | 136.6 | 117 | 0 | 1.167 | cz 57.1, VDD 26.4, VSS 25.4, vbp 11.7 |
| fa | 191.0 | 119.5 | 215 | 0 | 0.556 | tail 28.2, vbn 24.6, INP 17.3, fb 11.5 |
| vbn | 198.1 | 116.2 | 158 | 0 | 0.735 | VSS 61.9, fa 24.6, fb 8.7, vbp 7.2 |
| fb | 181.1 | 116.0 | 215 | 0 | 0.540 | VSS 27.8, tail 23.3, INN 19.0, fa 11.5 |
| INP | 171.1 | 96.0 | 134 | 0 | 0.717 | tail 68.7, fa 17.3, fb 6.7, INN 1.9 |
| vbp | 126.5 | 92.0 | 139 | 0 | 0.662 | VDD 49.0, OUT 11.7, VSS 7.6, vbn 7.2 |
| oa | 78.9 | 73.4 | 81 | 0 | 0.907 | pa 18.5, VDD 17.8, ob 10.0, PD 4.1 |
| INN | 121.1 | 69.6 | 134 | 0 | 0.519 | tail 37.0, fb 19.0, fa 6.7, VSS 5.0 |
| cz | 66.0 | 66.0 | 0 | 0 |  | OUT 57.1, VSS 8.4, ob 0.5 |
| ob | 64.4 | 54.3 | 68 | 0 | 0.799 | VSS 20.2, oa 10.0, OUT 5.6, VDD 5.5 |
| vcp | 48.4 | 47.0 | 46 | 0 | 1.023 | VDD 9.2, pb 7.5, VSS 6.1, fb 4.5 |
| pb | 42.3 | 39.8 | 41 | 0 | 0.972 | VDD 11.2, vcp 7.5, VSS 5.6, pa 4.3 |
| pa | 40.8 | 36.4 | 41 | 0 | 0.889 | oa 18.5, pb 4.3, PD 3.7, VDD 3.5 |
| vcn | 44.5 | 32.6 | 47 | 0 | 0.694 | VSS 12.0, fb 5.4, fa 4.5, pb 2.6 |
| PD | 39.1 | 24.6 | 10 | 0 | 2.456 | ob 4.8, oa 4.1, pa 3.7, VSS 3.7 |
| pdb | 32.3 | 22.0 | 11 | 0 | 2.002 | oa 4.0, vcp 4.0, fb 3.8, VDD 2.5 |
| IBIAS | 9.8 | 6.7 | 4 | 0 | 1.682 | vbn 3.3, pdb 1.0, VDD 0.9, VSS 0.4 |

The inputs now couple 17.3 fF to fa and 6.7 fF to fb (INP), and 6.7 fF to fa and 19.0 fF to fb (INN), against 31.9, 7.9, 7.9 and 35.0 fF at 1 um, as the rails of the pair's rows place them (Rows). The folding nodes carry 119.5 and 116.0 fF, against 191.0 and 181.1 fF at 1 um, and so are still about twice the 60 fF of the layout budget (rowgm architecture, Layout), with their larger coupling to an input over three times the 5 fF. The compensation node cz has no finger terminal, so its wiring has no figure a terminal.

### Check

After the sign-off, the test command runs `rowgm wiring check`, which reads the fresh extracted netlist and the committed table and prints one table of every net's total and every coupling that either side lists, with both figures, the difference and its bound, and then names the largest difference. Each total and each listed coupling must be within 5 % of the committed figure or 2 fF, whichever is larger. A net or a listed coupling that is on one side only fails, and so does a coupling that the table lists and the netlist has not at all. The fresh figure of a coupling is taken from the whole netlist, so a coupling that is listed in the table but has left the netlist's four largest is still compared. A missing or garbled table or netlist stops the check with the file and the line or key. The check exits 1 on a figure that fails, until `make wiring` writes the table afresh from the new layout's extraction.

`signoff extract signoff/ota.toml` run again on the tree of c31ca1c, with rowgm/layout and designs/ota/point.toml as at 0f7b208, wrote the netlist of the sign-off byte for byte, and `rowgm wiring check` on the full sign-off of the tree of ea5abc3 passed every figure, the largest difference being 0.00 fF.
