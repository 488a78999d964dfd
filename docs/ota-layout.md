# Amplifier layout

`rowgm views` draws the amplifier from designs/ota/point.toml as one flat cell, ota, in build/gds/ota.gds. The transistors are placed in horizontal rows stacked in one column. A routing channel of vertical met2 tracks, one a net, runs along the left side of the rows, and the nulling resistor and the compensation capacitor sit below the last row. Every pin is a met2 label with a pin shape at the top end of its track.

## Rows

A row is a run of 1 um fingers of one device type with shared source and drain diffusion. Every finger has its own poly contact just off the diffusion, and every source or drain column has a li1 stripe to its net's met1 rail. Rails run the full length of the row, above and below the diffusion, one a net. The tap runs under the outermost rail below, which is the bulk net's. Rows are cut at 50 um of diffusion, so the large devices take several rows.

| rows | devices | well |
|---|---|---|
| 8 | m1 and m2, interdigitated with a dummy at each end | own n-well, tied to tail |
| 2 | mtail | shared n-well, tied to VDD |
| 2 | m5a and m5b, interdigitated with dummies | shared n-well |
| 1 | m6a, m6b | shared n-well |
| 1 | minvp, msw, mbpd, moffbp, mcn, mcpd, moffcp, moffoa, moffout, mofftail, mofffa, mofffb, moffpa | shared n-well |
| 4 | m8 | shared n-well |
| 7 | m3a and m3b, interdigitated with dummies | substrate, tapped to VSS |
| 1 | m4a, m4b | substrate |
| 2 | minvn, mref, moffbn, mbp, mcnd, moffcn, mcp, moffob, moffpb | substrate |
| 1 | m7 | substrate |

The matched pairs (m1 and m2, m3a and m3b, m5a and m5b) are interdigitated in pairs of fingers in ABBA order. Each end of such a row has a dummy whose gate, source and drain are all on one net, so that LVS drops it. The two drains of a pair are railed on opposite sides of the row, because the first layout put both drain rails of the pair and of the sinks side by side, and the folding nodes, which swing in opposite phase, coupled through 114 fF.

Each input's rail sits on the side of the other device's drain: in the pair's rows fb and INN are railed above the diffusion and fa and INP below, so that the wiring couples INP to fa and INN to fb. A rise at INP lowers m1's current into fb, and wiring from INP to fb carries the opposite sign into fb, a feedforward path that adds a right-half-plane zero; wiring from INP to fa carries the sign of m2's own current. In the sink rows and the pair's rows the folding nodes' rails keep a free slot on their outer side, so that the next rail sits one more pitch away. With the sized point of 93a2255 (designs/ota/sized/point.toml at 54d59a8) drawn on a copy of commit 54d59a8, where INP's rail lay next to fb's, `signoff sim signoff/ota.toml ac --corner ff` read a phase margin of 56.2 degrees at ff and 50.1 degrees at ff, 85 C, 1.14 V, against 80.9 and 72.4 degrees on the schematic (the same command with --schematic). ngspice runs of the ac bench at ff on edited copies of that extracted netlist gave 74.7 degrees with every wiring capacitance removed, 75.5 with only those on fb removed, and 65.9 with only the 118 fF between INP and fb removed; the drain junctions (ad, as, pd and ps of every finger, which the schematic's instances leave out) took 3.9 degrees. With the inputs' rails swapped, the same command read 62.3 and 55.2 degrees, INP to fb falling to 18 fF; with the free slots, 64.2 and 57.0 degrees, the wiring from fb to VSS falling from 179 to 120 fF and from INN to fb from 102 to 61 fF.

The wells of the rows in one group are merged into one rectangle. Rows of one group are placed 0.4 um apart, and the three groups (the pair's well, the VDD well and the substrate) 1.3 um apart, so that the pair's well clears the VDD well by more than the 1.27 um that unmerged wells need.

## Channel

Each rail is extended in met1 across the channel to its net's track, with one via. The tracks are 260 nm wide on a 600 nm pitch. From the rows outwards they are VDD, VSS, INP, vbp, INN, vbn, tail, vcn, fa, vcp, fb, pdb, oa, PD, ob, IBIAS, OUT, cz, pa and pb, so that each of the folding nodes and the first stage's outputs sits between quiet tracks.

## Resistor and capacitor

Rz is one sky130_fd_pr__res_xhigh_po_1p41 with a vertical body of 2.8 um and a 2.16 um head at each end, each head holding two 0.19 x 2 um contact slots. It sits on the substrate, so its third terminal is VSS. Sign-off's LVS compares the resistor by its two ends only and not its body, so `rowgm resistors` compares the third terminal and the length of every poly resistor in Magic's extracted netlist with the schematic. The pending list keeps this open as a tool row.

Cc is a 25 x 25 um cap_mim_m3_1. The top plate is contacted through a via3 array to a met4 plate and brought down beside the capacitor to met1, at a met3 pad 1.34 um from the capm. The bottom plate is reached through a met3 tab on its left side.

## Results

The figures below are from `signoff run signoff/ota.toml` on the tree of commit 04bbfc1, run in the working copy just before that commit with the same files. DRC has no marker in the kit's KLayout deck or in Magic's full rules, and LVS matches every device and the 7 ports.

| figure | value |
|---|---|
| bounding box | 10438 um2 (9583 um2 before the free rail slots, `bash .ci/run` at 34de3f9) |
| transistor fingers | 1187, with 34 dummies |
| wiring capacitance (Magic, c only) | 1609 fF |

| corner | gain (dB) | unity-gain frequency (MHz) | phase margin (deg) | slew, lower edge (V/us) | quiescent current (uA) |
|---|---|---|---|---|---|
| tt | 82.6 | 22.9 | 80.7 | 13.76 (falling) | 116.9 |
| ss | 78.7 | 18.8 | 84.6 | 11.55 (falling) | 114.5 |
| ss_cold | 79.7 | 18.5 | 90.2 | 8.79 (falling) | 95.1 |
| ff | 85.4 | 27.4 | 76.2 | 16.09 (falling) | 117.2 |

The slew row misses at ss_cold and stays in the pending list. The first-cut document shows where the tail current goes on that edge. The power-down current is at most 0.348 uA over its 16 points (ff, 85 C, 1.26 V). Over -40 and 85 C and 1.14 and 1.26 V at every corner, the gain falls to 64.9 dB and the unity-gain frequency to 18.4 MHz (both at ff, 85 C, 1.26 V), and the phase margin to 73.7 degrees (ff, 85 C, 1.14 V). The offset row has 6 of its 40 samples at tt outside 5 mV (worst -6.38 mV) and stays in the pending list. The bounding box misses the 5000 um2 stretch row, which stays in the pending list too.

Against `bash .ci/run` at 34de3f9, before the inputs' rails were swapped and the folding nodes' rails spaced, the phase margin rose by 3.8 to 4.1 degrees at ff and tt and by 3.1 degrees at its worst point over the ranges (70.6 to 73.7), and the rising edges rose (at tt from 12.73 to 16.06 V/us), so that the falling edge is now the lower one at every corner; the falling edge at ss_cold moved from 8.82 to 8.79 V/us.

The five power-down pulls added at commit 4d77186 (mofftail, mofffa, mofffb and moffpa in the pfet bias row, moffpb in the nfet bias row) lengthened the column by 2.0 um. Against `bash .ci/run` at commit 88ee272, before the pulls, they lowered the phase margin by 0.35 to 0.55 degrees and raised the unity-gain frequency by 0.12 to 0.25 %. Gain and quiescent current did not move.

The first layout, with Rz at 1.3 um and the drain rails side by side, had a phase margin of 56.6 degrees at ff on the extracted netlist, against 70.7 degrees on the schematic. That figure is from `signoff run signoff/ota.toml` on a copy of the working tree on top of commit 717090e, and that first layout was never committed. ngspice runs of the ac bench at ff on edited copies of its extracted netlist showed where the margin went. Removing the wiring capacitance of fa and fb alone brought back 9 degrees, and removing all wiring 11 degrees. Separating the drain rails and the tracks recovered 1.8 degrees. Lengthening Rz from 1.3 to 2.8 um, from 1.97 to 4.18 kOhm at tt (an ngspice operating point of the kit's model), moves the compensation zero 1/(2 pi Cc (Rz - 1/gm7)) from about 116 MHz to about 38 MHz at tt by hand, with 1/gm7 of 884 ohm from the first cut's operating point. The first cut's hand model puts the zero at 29 to 51 MHz over the corners, above the unity-gain frequency at each, and the extracted runs give the margins in the table.

## Wiring table

The sizing takes the wiring of each net from designs/ota/wiring.toml, a table of the extracted layout that is committed because in a clean clone `rowgm size` runs before any extraction. `make wiring` writes it with `rowgm wiring write` from the sign-off's extracted netlist (build/signoff/ota/netlists/ota.spice), and its first line names the generator and the netlist. It runs outside CI, after a sign-off of a layout that moved the wiring, and the table is committed with that layout.

For every net of the cell the table holds its wiring capacitance, its finger terminals, the wiring for each finger terminal and its couplings. Every wiring capacitance (a C line, which the extraction names CwN, with VSS as an ordinary net) is counted once on each of its two nets. The finger terminals are the gate, drain and source terminals on the net of every extracted transistor. Dummies (a transistor with gate, drain and source on one net) are not counted, because the schematic has none and the sizing's model counts the schematic's terminals, and they are given as a count of their own. Each net lists its four largest couplings, and the couplings from INP and INN to fa and fb and from fa to fb are always listed, at zero where the netlist has none. A netlist line that is not a comment, a `.subckt` or `.ends` line, a wiring capacitance or a kit device with its full set of terminals stops the command with the file and line, as does a netlist without any wiring capacitance.

The table committed now was written by `rowgm wiring write --netlist build/extracted/ota.spice` from the netlist of `signoff extract signoff/ota.toml` at 0f7b208, which draws the hand-sized point of designs/ota/point.toml. It holds 1609 fF of wiring in 148 capacitances, and 34 dummies beside the 1187 fingers of the schematic.

| net | wiring (fF) | finger terminals | dummies | a terminal (fF) | largest couplings (fF) |
|---|---|---|---|---|---|
| VSS | 712.4 | 348 | 2 | 2.047 | tail 217.6, VDD 195.6, vbn 110.5, fb 47.9 |
| tail | 509.8 | 561 | 16 | 0.909 | VSS 217.6, INP 125.9, INN 69.0, fa 39.2 |
| VDD | 381.4 | 243 | 4 | 1.569 | VSS 195.6, vbp 68.2, OUT 35.5, oa 18.1 |
| vbn | 198.1 | 311 | 0 | 0.637 | VSS 110.5, fa 43.1, fb 11.8, PD 9.9 |
| fa | 191.0 | 397 | 6 | 0.481 | vbn 43.1, tail 39.2, INP 31.9, fb 25.8 |
| fb | 181.1 | 397 | 6 | 0.456 | VSS 47.9, INN 35.0, tail 31.1, fa 25.8 |
| INP | 171.1 | 256 | 0 | 0.668 | tail 125.9, fa 31.9, fb 7.9, INN 3.4 |
| OUT | 158.8 | 194 | 0 | 0.819 | cz 57.1, VDD 35.5, VSS 30.6, vbp 13.6 |
| vbp | 126.5 | 211 | 0 | 0.599 | VDD 68.2, VSS 13.8, OUT 13.6, pdb 12.0 |
| INN | 121.1 | 256 | 0 | 0.473 | tail 69.0, fb 35.0, fa 7.9, VSS 5.8 |
| oa | 78.9 | 81 | 0 | 0.974 | pa 18.6, VDD 18.1, ob 10.0, vcn 5.7 |
| cz | 66.0 | 0 | 0 | | OUT 57.1, VSS 8.4, ob 0.5, pb 0.005 |
| ob | 64.4 | 101 | 0 | 0.637 | VSS 23.8, oa 10.0, OUT 7.2, PD 5.6 |
| vcp | 48.4 | 49 | 0 | 0.988 | VDD 9.4, pb 7.5, fb 5.2, tail 5.1 |
| vcn | 44.5 | 49 | 0 | 0.908 | VSS 12.1, vbn 8.0, oa 5.7, fa 5.6 |
| pb | 42.3 | 41 | 0 | 1.033 | VDD 11.2, VSS 9.4, vcp 7.5, pa 4.8 |
| pa | 40.8 | 41 | 0 | 0.995 | oa 18.6, VDD 9.2, pb 4.8, fa 2.7 |
| PD | 39.1 | 10 | 0 | 3.909 | vbn 9.9, VSS 6.6, ob 5.6, oa 4.6 |
| pdb | 32.3 | 11 | 0 | 2.937 | vbp 12.0, oa 4.4, fb 4.3, VSS 2.9 |
| IBIAS | 9.8 | 4 | 0 | 2.440 | vbn 5.2, VDD 1.3, pdb 1.3, VSS 0.4 |

The inputs couple 31.9 fF to fa and 7.9 fF to fb (INP), and 7.9 fF to fa and 35.0 fF to fb (INN), as the rails of the pair's rows place them (Rows). Each folding node carries about three times the 60 fF of the layout budget (rowgm architecture, Layout), and its larger coupling to an input over six times the 5 fF. The compensation node cz has no finger terminal, so its wiring has no figure a terminal.

### Check

After the sign-off, the test command runs `rowgm wiring check`, which reads the fresh extracted netlist and the committed table and prints one table of every net's total and every coupling that either side lists, with both figures, the difference and its bound, and then names the largest difference. Each total and each listed coupling must be within 5 % of the committed figure or 2 fF, whichever is larger. A net or a listed coupling that is on one side only fails, and so does a coupling that the table lists and the netlist has not at all. The fresh figure of a coupling is taken from the whole netlist, so a coupling that is listed in the table but has left the netlist's four largest is still compared. A missing or garbled table or netlist stops the check with the file and the line or key. The check exits 1 on a figure that fails, until `make wiring` writes the table afresh from the new layout's extraction.

`signoff extract signoff/ota.toml` run again on the tree of c31ca1c, which commits the table (rowgm/layout and designs/ota/point.toml as at 0f7b208), wrote the same netlist byte for byte, and `rowgm wiring check --netlist build/extracted/ota.spice` on it passed every figure.
