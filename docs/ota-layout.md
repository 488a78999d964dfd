# Amplifier layout

`rowgm views` draws the amplifier from designs/ota/point.toml as one flat cell, ota, in build/gds/ota.gds. Since d6591e2 that point is the one that `rowgm size` draws, and since bda04e3 the one drawn with the matched roles' gm/ID ranges (Amplifier sizing); the figures of the hand-sized first cut, now in designs/ota/first-cut/, are kept below where they name its commits. The transistors are placed in horizontal rows stacked in one column in the order of the signal, from the bias lines and the tail at the top through the input pair, its sinks and cascodes, the second stage's driver and the mirror to the second stage's source and the compensation capacitor at the bottom. A routing channel of vertical met2 tracks, one a net, runs along the left side of the rows. Every pin is a met2 label with a pin shape at the top end of its track.

## Placement

| group, top down | rows | devices | finger width | well |
|---|---|---|---|---|
| bias nfets | 2 | minvn, moffbn, mcnd, moffcn, mref; mbp, mcp | 2 um | substrate |
| bias pfets and tail | 3 | minvp, msw, moffbp, mcpd, moffcp, mbpd, mcn; mtail; mofffa, mofffb, mofftail | 2 um | n-well tied to VDD |
| input pair | 8 | m1 and m2, one common-centroid block | 4 um | own n-well, tied to tail |
| sinks and cascodes | 19 | m3a and m3b, one common-centroid block in 16 rows; m4a; m4b with moffob and moffpb; m7 | 2 um | substrate, tapped to VSS |
| mirror and second-stage source | 10 | m6b; m6a; m5a and m5b, one common-centroid block in 4 rows; moffoa, moffpa, moffout; m8 in 3 rows | 2 um | n-well tied to VDD |

The rows are those of the signed-off point of bda04e3 (`rowgm.layout.ota.plan`). The first cut (036d433) had the same groups in 2, 4, 8, 11 and 8 rows, with the pair, the vbn and vbp families and m7 at 2 um and the rest at 1 um.

The folding nodes join the pair's drains to the sinks' drains and the cascodes' sources, so the pair sits directly over the sinks and the cascodes, with the pull-ups of fa and fb (mofffa, mofffb) in the row just above the pair. The cascodes' drains oa and ob meet the mirror's cascodes in the next group, and m7, whose gate is ob, sits between them. m8 and Cc, both on OUT, close the column, with Rz between m8 and Cc. The bias lines and the power-down devices are in the top two groups, away from the signal path, and reach the rest through their tracks.

Rows of one group are placed 0.4 um apart and groups 1.3 um apart, so that two wells of different nets clear each other by more than the 1.27 um that unmerged wells need. The wells of the rows in one group are merged into one rectangle.

## Rows

A row is a run of fingers of one device type and one finger width with shared source and drain diffusion. Every finger has its own poly contact just off the diffusion, and every source or drain column has a li1 stripe to its net's met1 rail, one rail a net and side. Each rail runs from the row's left end, where it meets its track, to its net's last stripe, so that in a row of several devices a net's rail is only as long as the devices that use it, and the devices on signal nets are placed first. The bulk's rail runs the whole row over the tap, which is the outermost rail on the gate side. A row is cut at 50 um of diffusion, so large devices take several rows, and a small device that would not fit is cut into islands.

Drains are railed on one side of the diffusion and gates, sources and the tap on the other. Rows come in pairs that face each other across their drain rails: the upper row is drawn flipped, and the lower one is placed so that its drain rails are those of the upper row. The drain rails of a pair of rows are therefore drawn once for both, and the gate rails face away from them. In the pair's and the sinks' blocks each pair of rows holds one device, so the space between two facing rows holds one folding node's rail, a free slot off each diffusion, and wherever fa, fb, oa or ob is railed its rail keeps a free slot outside it.

A column is contacted only on the half of the diffusion towards its rail. In the rows of the first stage and the mirror (the pair, the sinks, m4a, m4b, m6a, m6b and the mirror's block), whose fingers carry under 1 uA, a column takes the one contact nearest its rail, so that a drain's li1 runs beside the gates and the sources for one contact's length only. A drain column whose stripe leaves on the other side from both gates beside it takes the least width that its contact needs (0.28 um), because no gate stripe runs beside it, so the first cut's pair (L = 0.35 um) has drain columns 0.28 um wide and source columns 0.38 um; at L = 0.75 um both are 0.28 um. Magic extracts each finger's drain and source area and perimeter, which the schematic's instances leave out, so the narrower drains carry less junction: fa has 57.1 um2 of drain and source diffusion, against 70.3 um2 with 0.38 um drains (the ad and as of the extracted netlists of Trials steps 7 and 6, summed by a script that is not committed).

### Matched blocks

The matched pairs are drawn as common-centroid blocks. The input pair and the sinks are stacked in quads of four pairs of facing rows, each pair of rows one device, in the order m1, m2, m2, m1 (m3a, m3b, m3b, m3a) from the top. The two pairs of a device in a quad are mirror images in y: the upper pair takes the larger row outwards, at the top, and the lower pair at the bottom. Every row is centred on the block and holds an even count, so that it begins and ends on the common source and its fingers are symmetric about the block's centre line, and both devices therefore share the block's centroid in both axes. A drain rail channel then carries one folding node only, and no strap of one folding node crosses the other's rail. Quads are added while a row would exceed the 50 um target, and each device's fingers are split among the quads in whole fours, the remainder of a count that is not a multiple of four going to the first, so that a block of two quads keeps even rows.

The mirror (m5a and m5b), whose drains pa and pb are not folding nodes, is one block of groups of four units in ABBA order, each unit two fingers that share a drain, in two facing rows that hold the same sequence, so that a drain column of one meets the same net's column of the other as one li1 strap across the rails. A further pair of rows, where a block needs one, takes the devices swapped (BAAB). Every row holds as many fingers of one device as of the other and is symmetric about its centre.

Each end of a row has a dummy tied to the common source (tail, VSS or VDD), whose gate, source and drain are on one net, so that LVS drops it. Exact centroids want a multiple of four fingers a side, and `rowgm convert` gives matched devices such counts. Another count is still drawn. In the stacked blocks a count that is not a multiple of four leaves rows of odd count, which end on a drain with their dummy there, and an odd count also leaves the centroid. In the mirror's block the fingers beyond whole groups go in islands of their own at the end of the shortest row, each moved along by dummies until its drains clear those of the facing row, and the block leaves the centroid. `rowgm arrangement` fails a block off its centroid. Two matched devices with unequal counts, lengths or widths are refused.

| block | fingers a side | rows | fingers a row, top down, with dummies | devices, top down |
|---|---|---|---|---|
| m1, m2 | 80 (4 um) | 8 | 22 in every row | m1, m1, m2, m2, m2, m2, m1, m1 |
| m3a, m3b | 48 | 16 | 8 in every row, two quads of 24 | m3a, m3a, m3b, m3b, m3b, m3b, m3a, m3a in each quad |
| m5a, m5b | 28 | 4 | 18, 18, 18, 10 | ABBA in the first pair of rows, BAAB in the second |

The first cut's blocks (036d433) had 132 fingers a side in the pair (8 rows of 36 and 34), 60 in the sinks (8 rows of 18 and 16) and 20 in the mirror (2 rows of 26 and 18). At 199344b the sinks' 44 fingers a side were split into two quads of 22, whose rows of 5 ended on a drain, so each folding node carried four nfet dummies of 2 x 4 um (Amplifier sizing, Status).

At 54e0030 the pair and the sinks were drawn as ABBA blocks too (six and four rows). There each drain rail channel held both folding nodes, and every strap of one crossed the other's rail, which coupled fa to fb through 12.9 fF; stacked, they couple through 0.5 fF (Trials).

### Arrangement check

The kit's Monte Carlo draws each instance's mismatch independently and models no gradient, so the offset row's 40 samples cannot tell a common-centroid block from a plain row. `rowgm arrangement`, which the test command runs after the sign-off, judges the arrangement from the fingers as drawn (`rowgm.layout.ota.placed`): each device's centroid is the mean of its gate centres, and a pair passes when the two centroids are within 1 nm in both axes. It also gives the threshold offset that a linear gradient of 1 mV per 100 um along x, and then along y, would cause between the two devices, and refers the sinks' and the mirror's to the input through gm over gm1 at the tt operating point of the schematic.

| pair | centroid apart, x / y (nm) | gradient offset at the input, x / y (mV) | gm over gm1 | first cut, gm over gm1 | one column, x / y (nm) |
|---|---|---|---|---|---|
| m1, m2 | 0 / 0 | 0 / 0 | 1 | 1 | 65.37 / 0 |
| m3a, m3b | 0 / 0 | 0 / 0 | 1.959 | 2.646 | 170.67 / 0 |
| m5a, m5b | 0 / 0 | 0 / 0 | 0.691 | 0.608 | 512.00 / 0 |

The figures are from `rowgm arrangement` on the tree of bda04e3 (the same centroids at d6591e2), and the first cut's gm over gm1 from the same command on the tree of 036d433, where its centroids were also 0 nm apart (and at 54e0030, with the ABBA pair and sinks). Those of the one column are from the same command at c115c25, on the one-column layout with interdigitated rows, where a gradient of 1 mV per 100 um gave 0.0045 mV at the input, from the sinks along x. The sized point of 036d433, with 319, 83 and 92 fingers a side, failed the pair and the sinks, whose odd counts left their centroids 20.88 and 236.75 nm apart in y (`rowgm arrangement --point designs/ota/sized/point.toml` at 036d433); the sizing now gives matched devices multiples of four fingers.

## Finger widths

Each mirror family is drawn at one finger width, because the kit's models change with the width of each instance and a ratio between fingers of two widths would rest on that binning, which moves with the corner. A family is a diode with every transistor of its kind that takes its gate, or a matched pair: mref with mbp, mcp, m3a and m3b; mbpd with mcn, mtail and m8; mcnd with m4a and m4b; mcpd with m6a and m6b; m1 with m2; m5a with m5b. A device entry of the design point may give its own `width`, and `rowgm views` refuses a point whose family holds two widths. The netlister writes one kit instance a finger at the device's width, and the device's rows draw fingers of that width.

The hand-sized point was redrawn with the input pair, the vbn and vbp families and m7 at 2 um, and every other device at 1 um, by

    rowgm convert --point tests/cases/convert/hand_1um.toml --width m1=2 --width m3a=2 --width m8=2 --width m7=2 --load designs/integrator/load.toml --output designs/ota/point.toml

at ea5abc3, and again at 54e0030, where a matched device takes a multiple of four fingers. `rowgm convert` runs an operating point of the point's schematic at tt (the ac bench's dc point, OUT at VDD/2 through the bench's dc feedback and IBIAS through the benches' pfet mirror) and solves each moved device's fingers from the tt table at its new width, at its present current and terminal voltages. A diode's count is tried within 25 % of the count that keeps its VGS, each copy is solved at the VGS that the diode's count then gives, and the counts whose currents stray least from the present ones are kept, because rounding the diode alone put mcp's 6 fingers at 2 of 2 um, 19 % under its current. A device of a matched pair takes the nearest multiple of four, so that its block holds whole ABBA groups (Matched blocks); at ea5abc3 it took the nearest even count, and the pair had 134 fingers a side. The command then runs the operating point of the new point and prints every device's current before and after. The point's load section comes from the integrator's load view of the new point (`rowgm integrator` on it), taken as the sizing takes it.

| device | fingers at 1 um | fingers now | width now (um) | current at 1 um (uA) | current now (uA) |
|---|---|---|---|---|---|
| m1, m2 | 256 | 132 | 2 | 10.59, 10.64 | 10.56, 10.60 |
| m3a, m3b | 120 | 60 | 2 | 22.74, 22.72 | 22.93, 22.92 |
| mref | 24 | 12 | 2 | 4.882 | 4.884 |
| mbp | 12 | 6 | 2 | 2.618 | 2.611 |
| mcp | 6 | 3 | 2 | 1.190 | 1.196 |
| mtail | 48 | 32 | 2 | 21.23 | 21.16 |
| mbpd, mcn | 6 | 4 | 2 | 2.618, 2.484 | 2.611, 2.480 |
| m8, m7 | 132, 60 | 88, 27 | 2 | 58.62 | 58.43 |
| m4, m5, m6 (each side) | 20 | 20 | 1 | 12.10, 12.14 | 12.33, 12.36 |

The currents are from the two operating points of that command at 54e0030. Every current is within 2 % of its value at 1 um, the folding branches rising by 1.9 % because the sinks rose and the pair fell. The widths follow from what a finger carries at each width. At VDS = 0.5 V and VGS of 0.2 to 0.6 V at tt, a pfet finger at L = 0.35 um carries 0.96 to 0.98 times as much a micron at 2 um as at 1 um and 0.67 to 0.95 times at 4 um, a pfet at L = 1 um 0.54 to 0.84 times at 2 um and 0.34 to 0.72 at 4 um, and an nfet at L = 0.5 or 1 um 1.10 to 1.37 times at 2 and 4 um (lookups in the tt tables of `rowgm tables` at ea5abc3). A pair at 4 um therefore needs 1.6 times the width of the 1 um pair at the same current and gm/ID, and adds that much junction to the folding nodes, while at 2 um it keeps the width. Trials of other widths, each converted the same way on copies of the working tree before ea5abc3 with its layout code, where every matched count came out even (and with the 1 um point's load section, which the ac bench does not read) and run with `signoff sim signoff/ota.toml ac` and the same command with --schematic, gave these figures over every point of the ac rows.

| widths (um): pair, vbn family, vbp family, m7 | least extracted phase margin (deg) | largest loss to the extraction (deg) | offset sigma by hand at tt (mV) |
|---|---|---|---|
| 1, 1, 1, 1 (the point of 0f7b208) | 73.68 | 10.81 | 2.81 |
| 2, 2, 2, 2 (the point of ea5abc3) | 75.26 | 8.19 | 2.86 |
| 2, 2, 2, 2, sinks at 59 fingers | 74.66 | 9.05 | 2.84 |
| 2, 4, 2, 1 | 75.57 | 7.54 | 3.11 |
| 2, 4, 2, 2 | 75.75 | 7.33 | 3.11 |
| 4, 4, 2, 1 | 73.12 | 8.55 | 2.81 |

The first row is from `make test` at 0f7b208 and `signoff sim signoff/ota.toml ac --schematic` on the same tree. The offset sigma by hand is what `rowgm convert` prints: sqrt(2) times each matched device's VGS sigma from the passives table at its own finger width and gm/ID, the sinks and the mirror referred to the input through their gm over gm1, at the operating point of the schematic. The sinks at 4 um gain about half a degree, and their area falls to two thirds at the same current, which raises the offset by hand from 2.86 to 3.11 mV. The offset row is missed already, so the sinks stay at 2 um, where the offset by hand keeps its value at 1 um. With 59 fingers each, the sinks' last row ends on a drain and its dummy sits on a folding node, which cost 0.6 degrees.

Magic's extraction, as the sign-off runs it, gives every dummy (a transistor whose gate, source and drain are one node) the whole source and drain area and perimeter of that node once more, beside the shares that it gives each real finger. In a trial with the pair's 134 fingers of 2 um in rows of odd counts, each folding node carried 8 dummies, and one of them took as = 55.4 um2 and ps = 350 um, against 50.9 um2 and 319 um for the 134 drains of m2 itself. The dummies of the point drawn now sit on tail (16), VSS (16) and VDD (4) only. On tail one of them takes as = 126.4 um2 and ps = 817 um, beside the tail's real diffusion (build/signoff/ota/netlists/ota.spice of `signoff run signoff/ota.toml` on the tree of 036d433; 122.2 um2 and 788 um at 54e0030, 121.6 um2 and 784 um at ea5abc3), so the simulated tail carries its junction twice. The pending list keeps this as a tool row (rowgm:pex:dummy_diffusion), and tests/test_layout_ota.py holds the pair's dummies on tail.

## Channel

Each rail is extended in met1 across the channel to its net's track, with one via, and a rail that two facing rows share is joined once. The tracks are 260 nm wide on a 600 nm pitch and each runs only between its net's first and last via. From the rows outwards they are fa, a free track, VSS, a free track, fb, a free track, VDD, oa, vbn, ob, vcn, pa, vbp, pb, vcp, tail, pdb, OUT, PD, cz, INP, IBIAS and INN. The folding nodes are nearest the rows, so that their own connections cross no track, with VSS between them and a free track on each side, and the inputs are furthest out with IBIAS between them. No folding node runs beside an input or a switching net in the channel or in the rows, where the inputs are railed on the other side of the diffusion from the drains, so no shield is drawn beyond the quiet tracks around fa and fb.

## Resistor and capacitor

Rz and Cc sit below the last row of m8, Rz first. Rz is one sky130_fd_pr__res_xhigh_po_1p41 with a vertical body of the point's length (4.3 um, 2.8 um in the first cut) and a 2.16 um head at each end, each head holding two 0.19 x 2 um contact slots. It sits on the substrate, so its third terminal is VSS. Sign-off's LVS compares the resistor by its two ends only and not its body, so `rowgm resistors` compares the third terminal and the length of every poly resistor in Magic's extracted netlist with the schematic. The pending list keeps this open as a tool row.

Cc is a square cap_mim_m3_1 of the point's side (25.09 um, 25 um in the first cut). Its top plate is contacted by one row of via3 cuts along the capm's lower edge, under a met4 strip 0.405 um tall, and brought down beside the capacitor to met1, at a met3 pad 1.34 um from the capm. The bottom plate is reached through a met3 tab on its left side. Magic's tech file places the capm on a plane of its own and does not take it as a shield between met4 and met3, so a met4 plate over the whole capm, as at 54e0030, was extracted as 55.8 fF of wiring from cz to OUT (designs/ota/wiring.toml at 54e0030) beside the capacitor that the model already gives. In the chip the capm, on cz, lies between the two metals. By hand, Magic's met4-over-met3 figure (84.03 aF/um2) over the 625 um2 plate gives 52.5 fF of that. With the strip the extraction gives 5.1 fF from cz to OUT (036d433). The strip moved the extracted phase margin down by 1.1 to 1.6 degrees, because the false capacitance had lowered the unity-gain frequency (Trials, step 8).

## Results

The signed-off point's figures are from `signoff run signoff/ota.toml` on the tree of d39e1de and `signoff sim signoff/ota.toml ac --schematic` after it, with `rowgm gap`, `rowgm wiring check` and `rowgm arrangement`. DRC has no marker in the kit's KLayout deck or in Magic's full rules, and LVS matches the 530 devices and the 7 ports (584 transistors in the extraction, 56 of them dummies).

| figure | first cut (036d433) | sized point (d39e1de) |
|---|---|---|
| bounding box | 10364 um2 (56.9 x 182.3 um) | 15689 um2 (62.7 x 250.1 um) |
| wiring capacitance (Magic, c only) | 905 fF | 1168 fF |
| wiring of fa and fb | 31.0 and 34.0 fF | 38.8 and 42.9 fF |
| largest coupling of an input to a folding node | 4.54 fF (INP to fb) | 4.65 fF (INN to fa) |
| largest loss of phase margin to the extraction, over the ac rows driven at INP | 4.72 deg (ff) | 2.54 deg (ff, 85 C, 1.26 V) |
| the same, driven at INN | not measured | 6.42 deg (ss, 85 C, 1.26 V) |
| least extracted phase margin | 77.71 deg (ff, 85 C, 1.14 V) | 69.78 deg at INP, 66.67 deg at INN (ff, 85 C, 1.14 V) |
| slew at ss_cold | 9.26 V/us | 10.28 V/us |
| offset samples outside 5 mV at tt, standard deviation | 3 of 40, 2.68 mV | 0 of 40, 1.51 mV |
| the same at ss_cold | not run | 4 of 40, 1.94 mV (`signoff run signoff/ota.toml` at 376ee68) |
| quiescent current, largest | 117.26 uA (ff) | 142.75 uA (ff) |
| power-down current, largest | 0.339 uA | 0.304 uA |

| point | gain (dB) | unity-gain frequency, schematic / extracted (MHz) | phase margin driven at INP, schematic / extracted (deg) | loss (deg) | driven at INN, schematic / extracted (deg) | loss (deg) |
|---|---|---|---|---|---|---|
| tt (27 C, 1.2 V) | 83.37 | 32.69 / 30.54 | 81.37 / 79.15 | 2.22 | 81.58 / 75.70 | 5.88 |
| ss (85 C, 1.14 V) | 79.57 | 29.65 / 27.57 | 84.17 / 81.92 | 2.25 | 84.54 / 78.50 | 6.04 |
| ss_cold (-40 C, 1.14 V) | 76.83 | 31.58 / 29.37 | 89.88 / 88.19 | 1.69 | 90.06 / 85.21 | 4.85 |
| ff (-40 C, 1.26 V) | 85.31 | 35.81 / 33.64 | 77.16 / 75.09 | 2.07 | 77.25 / 71.84 | 5.41 |
| tt, -40 C, 1.14 V | 79.71 | 32.76 / 30.67 | 84.01 / 82.06 | 1.95 | 84.04 / 78.97 | 5.07 |
| tt, -40 C, 1.26 V | 83.31 | 37.18 / 34.56 | 82.55 / 80.78 | 1.77 | 82.95 / 77.40 | 5.56 |
| tt, 85 C, 1.14 V | 81.20 | 28.73 / 26.94 | 79.37 / 76.83 | 2.54 | 79.45 / 73.56 | 5.89 |
| tt, 85 C, 1.26 V | 85.16 | 30.74 / 28.71 | 79.65 / 77.13 | 2.52 | 79.87 / 73.67 | 6.20 |
| ss, -40 C, 1.26 V | 80.90 | 38.71 / 35.63 | 85.14 / 83.99 | 1.15 | 86.10 / 80.57 | 5.53 |
| ss, 85 C, 1.26 V | 83.77 | 32.58 / 30.14 | 83.51 / 81.39 | 2.12 | 84.18 / 77.76 | 6.42 |
| ff, -40 C, 1.14 V | 81.95 | 32.91 / 31.06 | 77.16 / 75.07 | 2.09 | 77.08 / 72.01 | 5.06 |
| ff, 85 C, 1.14 V | 82.23 | 28.29 / 26.65 | 72.30 / 69.78 | 2.52 | 72.39 / 66.67 | 5.72 |
| ff, 85 C, 1.26 V | 85.92 | 29.71 / 27.92 | 72.98 / 70.44 | 2.54 | 73.15 / 67.22 | 5.93 |

The points of ss_cold's at list are those of ss, and the gain is the same on the schematic and the extraction at every point. Driven at INP, the extraction takes 1.15 to 2.54 degrees of phase margin and 5.6 to 8.0 % of the unity-gain frequency, within the budget of 5 degrees that `rowgm gap` holds. Driven at INN, the loop that the integrator closes, it takes 4.85 to 6.42 degrees, over the budget at every point but ss_cold: on the schematic the two drives agree within 1 degree, and in the extraction tail carries 144 fF to VSS through the pair's n-well, so that a single-ended drive also moves the common mode, which the first stage turns partly into output. `rowgm gap` reads the rows driven at INP only. The slew bench reads 13.56, 13.64, 10.28 and 15.01 V/us at tt, ss, ss_cold and ff, the falling edge the lower one, and the quiescent current 141.81, 139.41, 124.50 and 142.75 uA. The bounding box misses the 5000 um2 stretch row at 15689 um2: the sinks at L = 4 um take 16 rows, and the channel's 23 tracks 15.1 um of the width over a height of 250 um. The point of bda04e3, with 77 m8 and 13 m7 fingers and Rz at 3.8 um, had read 15658 um2, 2.77 degrees of loss at INP, 64.42 degrees, 10.27 V/us, 1.65 mV, 134.74 uA and 0.304 uA; the point of d6591e2, with the mirror in 6 rows of 2 x 1.5 um fingers, 16204 um2, 3.16 degrees of loss, 64.08 degrees, 10.11 V/us, 1.62 mV, 141.99 uA and 0.408 uA on the same commands.

### The first cut

The figures below are from `signoff run signoff/ota.toml` on the tree of 036d433 and `signoff sim signoff/ota.toml ac --schematic` on the same design (the schematic netlist has not changed since 54e0030), and those of the one-column layout from the same commands at ff854f1, whose design and layout are those of ea5abc3. DRC has no marker in the kit's KLayout deck or in Magic's full rules, and LVS matches the 703 devices and the 7 ports.

| figure | one column (ea5abc3) | by signal flow (036d433) |
|---|---|---|
| bounding box | 8570 um2 | 10364 um2 (56.9 x 182.3 um) |
| transistor fingers | 705, with 22 dummies | 701, with 36 dummies |
| wiring capacitance (Magic, c only) | 1178 fF | 905 fF |
| wiring of fa and fb | 119.5 and 116.0 fF | 31.0 and 34.0 fF |
| largest coupling of an input to a folding node | 19.0 fF (INN to fb) | 4.54 fF (INP to fb) |
| largest loss of phase margin to the extraction, over the ac rows | 8.19 deg (ff) | 4.72 deg (ff) |
| least extracted phase margin | 75.26 deg (ff, 85 C, 1.14 V) | 77.71 deg (ff, 85 C, 1.14 V) |

| point | gain now (dB) | unity-gain frequency one column, schematic / extracted (MHz) | now (MHz) | phase margin one column, schematic / extracted (deg) | now (deg) | loss now (deg) |
|---|---|---|---|---|---|---|
| tt (27 C, 1.2 V) | 81.52 | 24.53 / 22.65 | 24.48 / 23.71 | 91.20 / 83.42 | 91.24 / 86.69 | 4.55 |
| ss (85 C, 1.14 V) | 77.42 | 19.11 / 17.82 | 19.08 / 18.56 | 94.51 / 87.38 | 94.55 / 90.30 | 4.25 |
| ss_cold (-40 C, 1.14 V) | 79.40 | 21.05 / 19.65 | 20.99 / 20.43 | 99.15 / 92.53 | 99.17 / 95.24 | 3.93 |
| ff (-40 C, 1.26 V) | 84.43 | 30.44 / 27.84 | 30.38 / 29.33 | 87.09 / 78.90 | 87.14 / 82.43 | 4.72 |
| tt, -40 C, 1.14 V | 81.13 | 24.61 / 22.80 | 24.55 / 23.83 | 93.36 / 86.20 | 93.39 / 89.19 | 4.20 |
| tt, -40 C, 1.26 V | 83.95 | 27.90 / 25.67 | 27.82 / 26.89 | 94.63 / 86.59 | 94.67 / 90.01 | 4.67 |
| tt, 85 C, 1.14 V | 75.79 | 20.89 / 19.38 | 20.87 / 20.27 | 88.08 / 80.80 | 88.12 / 83.76 | 4.36 |
| tt, 85 C, 1.26 V | 76.28 | 22.19 / 20.52 | 22.17 / 21.49 | 88.86 / 81.19 | 88.90 / 84.33 | 4.57 |
| ss, -40 C, 1.26 V | 82.73 | 25.17 / 23.30 | 25.09 / 24.27 | 101.13 / 93.39 | 101.16 / 96.63 | 4.53 |
| ss, 85 C, 1.26 V | 79.54 | 20.94 / 19.45 | 20.91 / 20.28 | 95.61 / 87.88 | 95.64 / 91.08 | 4.57 |
| ff, -40 C, 1.14 V | 82.10 | 27.75 / 25.51 | 27.69 / 26.82 | 86.28 / 78.81 | 86.32 / 81.98 | 4.34 |
| ff, 85 C, 1.14 V | 68.77 | 20.25 / 18.75 | 20.27 / 19.70 | 81.73 / 75.26 | 81.76 / 77.71 | 4.05 |
| ff, 85 C, 1.26 V | 66.40 | 20.13 / 18.66 | 20.16 / 19.61 | 82.66 / 76.27 | 82.68 / 78.67 | 4.01 |

The gain is the same on the schematic and the extraction to within 0.01 dB at every point, and the points of ss_cold's at list are those of ss. The extraction now takes 3.93 to 4.72 degrees of phase margin and 2.7 to 3.4 % of the unity-gain frequency, within the rowgm architecture's budget of 5 degrees (Layout), against 6.4 to 8.2 degrees and 6.6 to 8.6 % in one column, where the false capacitance of the capacitor's plates (Resistor and capacitor) took part of the unity-gain frequency and gave back phase margin. `rowgm gap`, which the test command runs after `signoff sim signoff/ota.toml ac --schematic`, prints this comparison and fails a point that loses more than 5 degrees. Taking the pair from 134 to 132 fingers moved the schematic by at most 0.07 dB of gain, 0.31 % of unity-gain frequency and 0.05 degrees of phase margin over these points.

ngspice runs of the ac bench at ff on edited copies of the extracted netlist of 036d433 read 82.30 degrees as extracted, 83.99 with the drain and source areas and perimeters of every finger removed (which the schematic's instances leave out), and 85.24 with every wiring capacitance removed, against 87.14 on the schematic. On the netlist of 54e0030 with the false 52.5 fF of the capacitor's plates taken out (the layout of Trials step 8), removing the wiring of fb, oa and fa alone raised the margin by 1.64, 1.28 and 0.87 degrees, and removing only the coupling from fa to fb by 0.76 degrees, which the stacked blocks then took away.

| corner | slew, falling edge (V/us) | slew, rising edge (V/us) | quiescent current (uA) |
|---|---|---|---|
| tt | 14.19 | 16.65 | 117.05 |
| ss | 11.76 | 14.76 | 114.73 |
| ss_cold | 9.26 | 13.44 | 96.15 |
| ff | 16.72 | 18.11 | 117.26 |

The falling edge is the lower one at every corner. The slew row missed at ss_cold, at 9.26 against 8.99 V/us in one column; the first-cut document shows where the tail current goes on that edge. The rise from 8.93 V/us at 54e0030 came with the capacitor's strip and the stacked blocks together, which were not measured apart. The power-down current is at most 0.339 uA over its 16 points (ff, 85 C, 1.26 V), as before. The offset row has 3 of its 40 samples at tt outside 5 mV on the extracted netlist (standard deviation of the samples 2.68 mV, worst -6.08 mV), against 5 of 40 (3.29 mV) in one column and 1 of 40 (2.53 mV) at 54e0030, and 2 of 40 on the schematic (2.57 mV, worst -8.34 mV, `signoff sim signoff/ota.toml offset --schematic --samples 40` at 54e0030); `rowgm convert` gives 2.87 mV by hand. The kit's Monte Carlo sees no layout, so these moves come from the netlist: the pair at 132 fingers and the extraction's instance order, along which the fixed seeds draw. The bounding box missed the 5000 um2 stretch row, at 10364 um2. The channel's 23 tracks take 15.1 um of the width over the whole height, Rz and Cc take the lowest 37.8 um of the height (from the last rail of m8 at -144.2 um), the stacked blocks have eight rows where the ABBA blocks had six and four, and the rows of the small devices leave much of the 42 um width of the rows empty.

### The sized point on 1 um fingers

The point of designs/ota/sized/ at 036d433 (tail 14 uA, 319 fingers of 1 x 0.75 um a side in the pair, 83 of 1 x 6 um in each sink, 92 of 1 x 2 um in each mirror device, m8 175 and m7 33 fingers, every finger 1 um wide) was drawn with the layout code of 036d433 on the working tree with `rowgm views --point designs/ota/sized/point.toml`, then run through `signoff run signoff/ota.toml --only drc,lvs,pex`, `signoff sim signoff/ota.toml ac` with and without --schematic, `rowgm wiring write` to a scratch table and last through `signoff run signoff/ota.toml` for the other rows (whose rebuilt check then fails, because the views are of the sized point). DRC and LVS are clean (1355 devices).

| figure | sized point, by signal flow | signed-off point |
|---|---|---|
| bounding box | 21090 um2 | 10364 um2 |
| largest loss of phase margin to the extraction | 11.23 deg (ss, 85 C, 1.26 V), 8.87 deg at least | 4.72 deg |
| least extracted phase margin | 56.99 deg (ff, 85 C, 1.14 V), under the row's 60 | 77.71 deg |
| wiring of fa and fb | 102.0 and 108.3 fF | 31.0 and 34.0 fF |
| inputs to folding nodes | INP 0.5 to fa and 17.9 to fb, INN 17.6 to fa and 0.4 to fb (fF) | at most 4.54 fF |
| matched centroids apart in y | 20.88, 236.75 and 0 nm | 0 |
| slew at ss_cold | 12.39 V/us | 9.26 V/us |
| offset samples outside 5 mV | 0 of 40 (1.41 mV) | 3 of 40 (2.68 mV) |

The sized point misses the layout budget and, after extraction, the phase margin row. Its first stage has 638 pair fingers at 1.03 um a finger against 264 at 0.68 um, and 166 sink fingers at 6.28 um against 120 at 1.28 um (finger pitches by hand from the layout's column widths), so its pair's rows are 3.7 times as long and its sinks' 6.8 times, and its odd counts leave rows of the pair and the sinks that end on a drain, so that each folding node carries four dummies (the scratch table of that extraction). The coupling of each input to its own device's drain is that device's gate beside its drains, over 319 fingers. The sizing's second round chose 2 um fingers with the pair at 4 um, counts in fours and the wiring of the layout's own table, which is the point signed off at d6591e2.

## Trials

The layout by signal flow was reached in the steps below, each drawn and extracted on the working tree (`signoff run signoff/ota.toml --only drc,lvs,pex`, `rowgm wiring write` to a scratch table, `signoff sim signoff/ota.toml ac`, and for the schematic the same command with --schematic), every step with DRC and LVS clean. Steps 1 to 7 ran before 54e0030, which is step 7, and steps 8 to 13 before 036d433, which is step 13. Each row keeps the changes of the rows above it unless it says that it was not kept. The pair had 134 fingers a side in steps 1 and 2 and 132 from step 3 on. Steps 0 to 7 carry the false 52.5 fF of the capacitor's plates (Resistor and capacitor), which raised their extracted phase margin by 1.1 to 1.6 degrees; with it taken out of step 7's netlist by hand (an edited copy, every ac point rerun with ngspice), step 7 loses 5.45 degrees at ff.

| step | change | largest loss of phase margin (deg) | fa / fb wiring (fF) | largest input to folding node (fF) | bounding box (um2) |
|---|---|---|---|---|---|
| 0 | one column at ea5abc3 | 8.19 | 119.5 / 116.0 | 19.0 (INN to fb) | 8570 |
| 1 | placement by signal flow, facing rows with shared drain rails, one free slot between fa and fb, each rail only to its net's last stripe, the pair as a half-turn image of itself with the devices swapped | 5.52 | 70.7 / 74.4 | 7.5 (INP to fb) | 8978 |
| 2 | columns contacted on their rail's half, two free slots between fa and fb, free tracks beside them | 4.86 | 54.7 / 57.5 | 5.5 (INP to fb) | 9401 |
| 3 | ABBA common-centroid blocks, the pair at 132 fingers | 4.70 | 52.1 / 55.3 | 5.5 (INP to fb) | 9401 |
| 4 | one contact a column in every row | 4.31 | 44.3 / 47.5 | 3.8 (INP to fb) | 9401 |
| 5 | one contact a column in the first stage's and the mirror's rows only | 4.37 | 44.4 / 47.6 | 3.8 (INP to fb) | 9401 |
| 6 | the bias nfets to the top, Cc right under m8, free slots beside oa and ob | 4.12 | 44.8 / 48.2 | 3.8 (INP to fb) | 9520 |
| 7 | drain columns narrowed where no gate stripe runs beside them (54e0030) | 3.85 | 43.9 / 47.3 | 3.7 (INP to fb) | 9520 |
| 8 | Cc's top plate contacted by one row of via3 under a met4 strip | 5.28 | 43.9 / 47.3 | 3.7 (INP to fb) | 9520 |
| 9 | m6a flipped, its oa rail facing the mirror's (not kept) | 5.27 | 43.9 / 47.3 | 3.7 (INP to fb) | 9520 |
| 10 | four slots between fa and fb (not kept) | 5.24 | 44.4 / 47.8 | 3.7 (INP to fb) | 9662 |
| 11 | Rz between m7 and the mirror, on steps 9 and 10 (not kept) | 5.22 | 44.4 / 47.8 | 3.7 (INP to fb) | 9727 |
| 12 | the pair and the sinks stacked, one device a pair of rows, on step 8 | 4.71 | 29.1 / 32.0 | 5.1 (INP to fb) | 10000 |
| 13 | a free slot between each diffusion and its drain rail in the stacked blocks (036d433) | 4.72 | 31.0 / 34.0 | 4.5 (INP to fb) | 10364 |

Step 1's pair was not common-centroid: each row was the half-turn image of another with the devices swapped, which gives each device the other's centroid mirrored through the block's centre and not the same one. Step 3 replaced it. The single contact lowered the folding nodes' wiring by 8 fF and the inputs' coupling to them by 1.7 fF; m7, m8 and mtail keep half a column of contacts, because their fingers carry 0.66 to 2.2 uA (the currents of `rowgm convert` at 54e0030 over their finger counts), and step 5 lost 0.06 degrees against step 4 for it. The free slots beside oa and ob took oa from 38.6 to 33.0 fF and ob from 32.5 to 25.6 fF. A free slot between the pair's two gate rails, tried after step 7, took INN from 95.2 to 90.1 fF and INP from 86.4 to 73.2 fF for 142 um2 of area and moved the phase margin by 0.01 degrees, and was not kept. Steps 9 to 11 each gained under 0.04 degrees: in the ABBA blocks most of the coupling from fa to fb ran through the straps of one node crossing the other's rail, not between the rails. Step 12 put one node in each drain rail channel, which took that coupling from 11.6 to 0.5 fF and the gate rails of the two inputs apart (INP to INN from 36.9 to 1.2 fF), but brought each input's coupling to its own device's drain to 5.0 and 5.1 fF, at the budget of 5 fF; step 13's free slot took them to 4.48 and 4.54 fF.

### Earlier layouts

The five power-down pulls added at commit 4d77186 (mofftail, mofffa, mofffb and moffpa in the pfet bias row, moffpb in the nfet bias row) lengthened the column by 2.0 um. Against `bash .ci/run` at commit 88ee272, before the pulls, they lowered the phase margin by 0.35 to 0.55 degrees and raised the unity-gain frequency by 0.12 to 0.25 %. Gain and quiescent current did not move.

The first layout, with Rz at 1.3 um and the drain rails side by side, had a phase margin of 56.6 degrees at ff on the extracted netlist, against 70.7 degrees on the schematic. That figure is from `signoff run signoff/ota.toml` on a copy of the working tree on top of commit 717090e, and that first layout was never committed. ngspice runs of the ac bench at ff on edited copies of its extracted netlist showed where the margin went. Removing the wiring capacitance of fa and fb alone brought back 9 degrees, and removing all wiring 11 degrees. Separating the drain rails and the tracks recovered 1.8 degrees. Lengthening Rz from 1.3 to 2.8 um, from 1.97 to 4.18 kOhm at tt (an ngspice operating point of the kit's model), moves the compensation zero 1/(2 pi Cc (Rz - 1/gm7)) from about 116 MHz to about 38 MHz at tt by hand, with 1/gm7 of 884 ohm from the first cut's operating point. The first cut's hand model puts the zero at 29 to 51 MHz over the corners, above the unity-gain frequency at each, and the extracted runs give the margins in the table.

## Wiring table

The sizing takes the wiring of each net from designs/ota/wiring.toml, a table of the extracted layout that is committed because in a clean clone `rowgm size` runs before any extraction. `make wiring` writes it with `rowgm wiring write` from the sign-off's extracted netlist (build/signoff/ota/netlists/ota.spice), and its first line names the generator and the netlist. It runs outside CI, after a sign-off of a layout that moved the wiring, and the table is committed with that layout.

For every net of the cell the table holds its wiring capacitance, its finger terminals, the wiring for each finger terminal and its couplings. Every wiring capacitance (a C line, which the extraction names CwN, with VSS as an ordinary net) is counted once on each of its two nets. The finger terminals are the gate, drain and source terminals on the net of every extracted transistor. Dummies (a transistor with gate, drain and source on one net) are not counted, because the schematic has none and the sizing's model counts the schematic's terminals, and they are given as a count of their own. Each net lists its four largest couplings, and the couplings from INP and INN to fa and fb and from fa to fb are always listed, at zero where the netlist has none. A netlist line that is not a comment, a `.subckt` or `.ends` line, a wiring capacitance or a kit device with its full set of terminals stops the command with the file and line, as does a netlist without any wiring capacitance.

The table committed now was written by `rowgm wiring write --netlist build/signoff/ota/netlists/ota.spice` after `signoff run signoff/ota.toml --only drc,lvs,pex` on a copy of the tree of e40d2b8 with the views of the point of bda04e3, the last of the passes that brought the sized point and the table to agree (Amplifier sizing, The sized point). It holds 1162 fF of wiring in 135 capacitances, and 56 dummies beside the 518 transistor fingers of the schematic. The column of the first cut is the table committed at 036d433 (905 fF in 135 capacitances, 36 dummies beside 701 fingers).

| net | wiring in the first cut (fF) | wiring now (fF) | finger terminals now | dummies now | a terminal now (fF) | largest couplings now (fF) |
|---|---|---|---|---|---|---|
| VSS | 538.3 | 763.4 | 129 | 32 | 5.918 | VDD 304.6, vbn 179.7, tail 144.4, OUT 21.2 |
| VDD | 369.8 | 457.7 | 181 | 8 | 2.529 | VSS 304.6, vbp 56.6, oa 44.0, vcp 7.0 |
| tail | 220.9 | 250.5 | 192 | 16 | 1.305 | VSS 144.4, INN 36.8, INP 36.5, pdb 6.9 |
| vbn | 98.5 | 219.1 | 123 | 0 | 1.781 | VSS 179.7, vcn 10.0, fb 9.0, fa 8.7 |
| vbp | 106.3 | 104.6 | 122 | 0 | 0.857 | VDD 56.6, vcp 11.3, OUT 8.4, VSS 7.8 |
| oa | 33.0 | 58.9 | 79 | 0 | 0.746 | VDD 44.0, pa 4.7, VSS 3.3, pb 3.3 |
| INP | 52.8 | 51.8 | 80 | 0 | 0.647 | tail 36.5, VSS 5.1, fb 4.6, PD 2.2 |
| INN | 51.0 | 49.2 | 80 | 0 | 0.615 | tail 36.8, fa 4.6, VSS 4.5, INP 1.6 |
| OUT | 50.6 | 48.5 | 92 | 0 | 0.527 | VSS 21.2, vbp 8.4, VDD 6.8, cz 5.1 |
| vcp | 52.0 | 47.6 | 29 | 0 | 1.642 | vbp 11.3, VSS 8.3, VDD 7.0, tail 5.3 |
| fb | 34.0 | 42.9 | 139 | 0 | 0.309 | VSS 15.8, vbn 9.0, VDD 6.2, INP 4.6 |
| vcn | 37.4 | 40.5 | 26 | 0 | 1.557 | VSS 10.7, vbn 10.0, vbp 6.4, PD 4.7 |
| fa | 30.9 | 38.8 | 139 | 0 | 0.279 | VSS 17.0, vbn 8.7, tail 5.3, INN 4.6 |
| pdb | 30.9 | 38.4 | 11 | 0 | 3.492 | tail 6.9, PD 6.6, VSS 6.2, OUT 4.9 |
| PD | 25.4 | 29.2 | 10 | 0 | 2.920 | VSS 11.6, pdb 6.6, vcn 4.7, INP 2.2 |
| pb | 20.9 | 25.1 | 41 | 0 | 0.612 | VSS 4.5, vcp 4.3, VDD 4.3, pa 3.7 |
| pa | 16.3 | 21.6 | 41 | 0 | 0.527 | VDD 5.0, oa 4.7, pb 3.7, vcp 2.9 |
| ob | 25.6 | 19.5 | 36 | 0 | 0.541 | VSS 9.4, oa 1.8, pb 1.5, OUT 1.3 |
| cz | 12.4 | 12.5 | 0 | 0 |  | VSS 6.6, OUT 5.1, ob 0.5, VDD 0.2 |
| IBIAS | 3.7 | 3.7 | 4 | 0 | 0.934 | vbn 1.6, VSS 0.8, VDD 0.4, pdb 0.3 |

The folding nodes carry 38.8 fF (fa) and 42.9 fF (fb), under the layout budget of 60 fF (rowgm architecture, Layout), against 30.9 and 34.0 fF in the first cut, whose pair had 132 fingers of 2 x 0.35 um. The inputs couple 0.35 fF to fa and 4.58 fF to fb (INP), and 4.65 fF to fa and 0.20 fF to fb (INN), under the budget of 5 fF; each is the device's own gate beside its drains, about 0.05 fF a finger at L = 0.75 um (Amplifier sizing, Status). The mirror's node oa carries 58.9 fF, 44.0 fF of it to VDD, its rails and stripes over the mirror's n-well in four rows of 2 x 2 um fingers (96.3 fF with the six rows of d6591e2, 33.0 fF with the first cut's two rows), and vbn 219.1 fF, most of it to VSS under the sinks' 16 rows of 2 x 4 um fingers. The first cut's figures, against the one-column layout's, are in the table committed at 036d433.

### Check

After the sign-off, the test command runs `rowgm wiring check`, which reads the fresh extracted netlist and the committed table and prints one table of every net's total and every coupling that either side lists, with both figures, the difference and its bound, and then names the largest difference. Each total and each listed coupling must be within 5 % of the committed figure or 2 fF, whichever is larger. A net or a listed coupling that is on one side only fails, and so does a coupling that the table lists and the netlist has not at all. The fresh figure of a coupling is taken from the whole netlist, so a coupling that is listed in the table but has left the netlist's four largest is still compared. A missing or garbled table or netlist stops the check with the file and the line or key. The check exits 1 on a figure that fails, until `make wiring` writes the table afresh from the new layout's extraction.

The same command then holds the fresh netlist to the layout budget: the wiring of fa and of fb must each be under 60 fF, and each input's coupling to each folding node under 5 fF. It prints the six figures with their limits and names the one closest to its limit, and exits 1 when one is at or over its limit, so a layout that misses the budget fails even with a table written afresh. On the tree of bda04e3 the closest is the coupling from INN to fa, 4.65 fF against 5 (93 %), and on that of 036d433 it was INP to fb, 4.54 fF (91 %).

`signoff extract signoff/ota.toml` run again on the tree of c31ca1c, with rowgm/layout and designs/ota/point.toml as at 0f7b208, wrote the netlist of the sign-off byte for byte, and `rowgm wiring check` on the full sign-off of the tree of ea5abc3 passed every figure, the largest difference being 0.00 fF. On the trees of 54e0030 and 036d433 it passed again with a largest difference of 0.00 fF.
