# Amplifier first cut

designs/ota/point.toml holds a hand-sized point for the folded-cascode amplifier of rowgm/circuit.py. The pfet input pair (m1, m2) folds into the nfet sinks m3a and m3b and the nfet cascodes m4a and m4b, and a low-voltage pfet cascode mirror (m5, m6) turns the first stage's output single-ended at ob. The second stage is m7 with the current source m8. Compensation is a 25 x 25 um MIM capacitor (cc) in series with rz, a sky130_fd_pr__res_xhigh_po_1p41 of l = 2.8 um, from ob to OUT. The point was sized against the schematic benches at 1.2 V, VICM = 0.45 V and a 2 pF load. On the schematic it meets the gain, unity-gain frequency, phase margin, load, quiescent and power-down rows at tt, ss, ss_cold and ff.

Figures marked "hand" come from the formulas in this document, evaluated with the gm, gds and capacitances of the simulated operating point. Every other figure (currents, gm/ID, node voltages, leakage and the sign-off figures) is simulated.

## Currents and mirror ratios

Every current is mirrored from the 5 uA reference at IBIAS. The nfet family (gate vbn, diode mref) and the pfet family (gate vbp, diode mbpd) each use L = 1 um, so the designed currents follow from the finger ratios. The simulated currents below are from the ac bench's operating point at tt, with OUT at 0.6 V.

| branch | devices | fingers | ratio | designed (uA) | simulated at tt (uA) |
|---|---|---|---|---|---|
| reference | msw into mref | 4, 24 | 1 | 5 | 4.88 |
| pfet bias diode | mbp from mref, into mbpd | 12 : 24 | 1/2 | 2.5 | 2.62 |
| pfet cascode bias diode | mcp from mref, into mcpd | 6 : 24 | 1/4 | 1.25 | 1.19 |
| folding sinks | m3a, m3b from mref | 120 : 24 each | 5 | 25 each | 22.7 each |
| tail | mtail from mbpd | 48 : 6 | 8 | 20 | 21.2 |
| nfet cascode bias diode | mcn from mbpd, into mcnd | 6 : 6 | 1 | 2.5 | 2.48 |
| second stage | m8 from mbpd | 132 : 6 | 22 | 55 | 58.6 |
| folded branches | m4, m5, m6 | 20 each | sink less half the tail | 15 each | 12.1 each |

The copies of the nfet family differ from their ratios by their drain voltages. The sinks sit at 0.29 V of VDS against the 0.48 V of mref and give 4.66 times the reference instead of 5, while mbp sits at 0.68 V and gives 2.62 uA instead of 2.44 uA. The tail and m8 follow mbpd and run 6 % above their design values. The folded branches carry what the sinks leave, 22.7 - 10.6 = 12.1 uA at tt. A sink carries at least the whole tail current at every corner (22.7 against 21.2 uA at tt, 22.9 against 20.4 at ss, 19.1 against 15.2 at ss_cold), so a slewing first stage does not starve a folded branch. At ff the two are equal to within 0.03 uA (21.80 against 21.77 uA).

The reference is 4.53 uA at ss_cold. msw runs in triode and drops 0.15 V (ff) to 0.24 V (ss_cold), so the IBIAS pin sits at 0.79 V at ss_cold. That leaves the bench's feeding pfet 0.35 V of VSD, and it delivers 4.53 uA where it would give 4.81 uA into 0.55 V. A wider switch lowers the drop but leaks more in power-down, about 33 nA a finger at ff, 85 C and 1.26 V. With 8 and 12 fingers the schematic's quiescent current at ss_cold rose from 95.1 to 96.6 and 97.2 uA, and the power-down current at ff, 85 C and 1.26 V from 0.306 to 0.438 and 0.547 uA (`signoff sim signoff/ota.toml op --schematic` on copies of commit 704d4b8 with msw changed). The point keeps four fingers.

## Inversion levels

The gm/ID values are for one finger at the ac bench's operating point. The margin is the least VDS - VDSAT of the group over the four corners.

| devices | L (um) | fingers | gm/ID at tt (1/V) | gm/ID over corners | least margin (V) | reason |
|---|---|---|---|---|---|---|
| m1, m2 | 0.35 | 256 each | 18.7 | 17.4 (ss) to 22.2 (ss_cold) | 0.24 (ss) | gm for the unity-gain frequency, a low VSG for the tail at ss_cold, area for the offset row |
| mref, mbp, mcp, m3a, m3b | 1 | 24, 12, 6, 120 each | 22 | 19.1 to 25.9 | 0.15 (m3, ss_cold) | weak inversion keeps the sinks' VDSAT under 70 mV, so that fa and fb can sit low |
| mbpd, mcn, mtail, m8 | 1 | 6, 6, 48, 132 | 11 | 10.1 to 14.5 | 0.08 (mcn, ss) | VDSAT of 0.10 to 0.16 V, for the tail at ss_cold and the output swing |
| m4a, m4b | 0.5 | 20 each | 21 | 18.4 to 24.4 | 0.14 (m4a, ss_cold) | the folding node's pole |
| m5a, m5b | 1 | 20 each | 9.6 | 8.6 to 11.6 | 0.08 (m5b, ss_cold) | low gm, for the offset and noise of the mirror |
| m6a, m6b | 0.5 | 20 each | 12.3 | 10.9 to 15.2 | 0.11 (m6a, ss) | VDSAT within the low-voltage cascode's budget |
| m7 | 0.5 | 60 | 19.3 | 17.2 to 22.7 | 0.47 (ss), 0.35 in the follower | gm7 for the second pole |
| mcnd | 8 | 1 | 4.5 | 3.9 to 6.0 | diode | sets vcn, 0.83 to 0.90 V |
| mcpd | 2.5 | 1 | 5.6 | 5.2 to 7.3 | diode | sets vcp, 0.22 to 0.47 V |

The least margins are those of mcn at ss (0.08 V) and of the low-voltage mirror at ss_cold (0.08 V for m5b). The mirror's margin is small because VSG(m5) must cover the VDSAT of both m5 and m6. At ss_cold every pfet's |VTH| is about 0.24 V above its tt value. The pair's VSG then rises to 0.40 V, and the tail sits at 0.85 V, which leaves 0.29 V across mtail.

| node (V) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| vbn | 0.479 | 0.466 | 0.551 | 0.501 |
| IBIAS | 0.639 | 0.636 | 0.787 | 0.652 |
| tail | 0.620 | 0.617 | 0.849 | 0.645 |
| fa, fb | 0.29 | 0.32 | 0.19 | 0.24 |
| ob | 0.552 | 0.547 | 0.618 | 0.566 |

The point has 1182 fingers with 781 um2 of gate area. Most of them are in the pair (512), the sinks (240) and m8 (132).

## Compensation components

The kit's cap_mim_m3_1 model gives Cc = Ca (w + dw)(l + dw), with Ca = 2.0 fF/um2 and dw = 0.15 um nominal. Ca and dw are 2.23 fF/um2 and 0.245 um with cap high, and 1.78 fF/um2 and 0.055 um with cap low. Cc is therefore 1.265 pF at tt, 1.421 pF at ss and ss_cold and 1.117 pF at ff, and an AC run of the model gives the same values. The model has no temperature term.

The kit's res_xhigh_po model is the sum of a body and two heads. The body is rs (l - 0.0592)/weff, with weff = w - 0.056 = 1.354 um. Its sheet resistance rs is 2000 ohm/sq, moved by 300 ohm/sq (15 %) with the res corner. Each head is 188.2/(weff + 1.41) = 68.1 ohm for a width of 0.69 um or more, scaled by 1.125 with res high and 0.875 with res low. The body's temperature coefficients are tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3/K at 2000 ohm/sq) and tc2 = 2.7e-6, and the heads' are -4.3e-4 and -1.3e-5, all about tnom = 25 C. The sign-off runs load these models from libs.tech/combined. libs.tech/ngspice holds an older xhigh_po model with other coefficients, which the sign-off does not load.

ngspice applies no temperature coefficient to a resistor whose value is an expression of node voltages, which is how the model writes the body. A run of two such resistors at two temperatures showed the body unchanged. In simulation the body is therefore flat over temperature and only the heads move. The simulated figures of this document include that error. The last row of the table shows the hand value with the body's coefficients applied.

| Rz (ohm) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| sheet resistance (ohm/sq) | 2000 | 2300 | 2300 | 1700 |
| body at 25 C | 4048 | 4656 | 4656 | 3441 |
| two heads at 25 C | 136 | 153 | 153 | 119 |
| simulated (ngspice operating point) | 4183 | 4796 | 4803 | 3556 |
| hand, with the body's temperature coefficients | 4165 | 4111 | 5651 | 4115 |

## Gain, unity-gain frequency and phase margin

The hand model uses these quantities.

| quantity | expression |
|---|---|
| share of the pair's current that reaches the cascode | k = (gm4 + gmb4) / (gm4 + gmb4 + gds1 + gds3) |
| DC gain | k gm1 Rout1 gm7 / (gds7 + gds8), Rout1 = [(1 + (gm4 + gmb4)/gds4) / (gds1 + gds3)] in parallel with [(1 + (gm6 + gmb6)/gds6) / gds5] |
| single-pole crossing | f0 = k gm1 / (2 pi Cc) |
| second pole | p2 = gm7 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) |
| zero, left half-plane | z = 1 / (2 pi Cc (Rz - 1/gm7)) |
| pole of Rz | p3 = 1 / (2 pi Rz C1) |
| mirror pole, with its zero at twice the pole | pmir = gm5 / (2 pi Coa) |
| folding pole | pf = (gm4 + gmb4) / (2 pi Cfold) |
| unity-gain frequency | fu = f0 sqrt(1 + (fu/z)^2) / sqrt((1 + (fu/p2)^2)(1 + (fu/p3)^2)), solved by iteration |
| phase margin | 90 - atan(fu/p2) + atan(fu/z) - atan(fu/p3) - atan(fu/pmir) + atan(fu/(2 pmir)) - atan(fu/pf) degrees |

C1 is the capacitance at ob, about 0.17 pF. Most of it is the gate of m7 (0.16 pF), and the drains of m4b and m6b add the rest. C2 is about 2.05 pF at OUT, which is the 2 pF load plus the drains of m7 and m8. Cfold is 0.14 to 0.15 pF at each folding node, and Coa is 0.18 to 0.19 pF at the mirror's gate. Each node capacitance is a sum of the kit model's terminal capacitances, and each of those was taken from an AC run of one finger biased at its operating point. m1 has a gm/gds of only 11 at L = 0.35 um (19 at ss_cold), so k is 0.91 to 0.94 and 6 to 9 % of the signal current is lost at the folding nodes.

| corner | gm1 (uS) | k | f0 (MHz) | gm7 (mS) | 1/gm7 (ohm) | Rz (ohm) | z (MHz) | p2 (MHz) | p3 (MHz) | pmir (MHz) | pf (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 197.8 | 0.914 | 22.7 | 1.13 | 884 | 4183 | 38.1 | 72.0 | 220 | 102 | 325 |
| ss | 177.3 | 0.916 | 18.2 | 0.97 | 1031 | 4796 | 29.7 | 62.4 | 191 | 93 | 291 |
| ss_cold | 169.7 | 0.941 | 17.9 | 1.04 | 961 | 4803 | 29.1 | 66.9 | 190 | 121 | 334 |
| ff | 218.3 | 0.912 | 28.4 | 1.34 | 749 | 3556 | 50.7 | 83.5 | 253 | 113 | 353 |

Rz is 4.6 to 5.0 times 1/gm7, so the zero lies in the left half-plane, at 1.4 to 1.7 times the unity-gain frequency. It lifts the crossing above f0 by 9 to 17 % and adds 31 to 36 degrees of phase there. The second pole lies 2.7 to 3.4 times above the crossing. Rz was lengthened from 1.3 to 2.8 um for the phase margin of the extracted netlist. With 1.3 um the schematic's margin at ff was 70.7 degrees.

| corner | gain hand (dB) | gain simulated (dB) | fu hand (MHz) | fu simulated (MHz) | margin hand (deg) | margin simulated (deg) |
|---|---|---|---|---|---|---|
| tt | 82.1 | 82.6 | 25.6 | 25.2 | 86.2 | 91.1 |
| ss | 78.2 | 78.7 | 21.0 | 20.5 | 90.0 | 94.6 |
| ss_cold | 79.3 | 79.7 | 20.9 | 20.0 | 93.6 | 98.6 |
| ff | 84.8 | 85.4 | 30.9 | 30.4 | 81.6 | 87.0 |

The hand gain is within 0.6 dB and the hand crossing within 5 % of the simulation. The hand margin is about 5 degrees low at every corner, so it is the safer figure. With the body's temperature coefficients applied to Rz (the last row of the Rz table), the hand margins become 86.1, 86.2, 97.5 and 84.5 degrees. The ss margin falls by 4 degrees, because Rz is lower at 85 C, and the cold corners gain margin. No row comes near its limit either way.

### With the body's temperature coefficient

`rowgm tempco` runs the ac bench again at every point of the ac rows, on the sign-off's extracted netlist, with the length of Rz written as 0.0592 + f (l - 0.0592) um. The factor f = 1 + tc1 (T - 25) + tc2 (T - 25)^2 is the model card's body factor at the point's temperature and res setting, so ngspice then gives the resistance of the last row of the Rz table. The deck is the sign-off's own, built by rowgm/kit.py. With every body at its drawn length (`rowgm tempco --unscaled` at 8148f6b) it gives the sign-off's figures within 5e-6 dB, MHz and degrees.

The DC gain does not move, because Rz carries no DC current. In the cold the longer body moves the zero down, which lifts both the crossing and the margin. At 85 C the shorter body lowers both. Every ac row holds at every point. The least phase margin falls from 70.6 to 68.0 degrees at ff, 85 C, 1.14 V, and the least unity-gain frequency from 18.4 MHz (ff, 85 C, 1.26 V) to 17.7 MHz (ss, 85 C, 1.14 V).

| point | f | gain (dB) | ugf, sign-off (MHz) | ugf, model body (MHz) | pm, sign-off (deg) | pm, model body (deg) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 0.9951 | 82.62 | 23.01 | 22.96 | 76.93 | 76.82 |
| tt, -40 C, 1.14 V | 1.1720 | 81.76 | 22.04 | 24.08 | 80.13 | 83.64 |
| tt, -40 C, 1.26 V | 1.1720 | 84.68 | 24.83 | 27.76 | 80.07 | 82.94 |
| tt, 85 C, 1.14 V | 0.8615 | 77.29 | 20.51 | 19.62 | 74.42 | 71.13 |
| tt, 85 C, 1.26 V | 0.8615 | 77.61 | 21.77 | 20.71 | 74.60 | 71.33 |
| ss, -40 C, 1.14 V (ss_cold) | 1.1817 | 79.66 | 18.60 | 20.88 | 86.80 | 90.81 |
| ss, -40 C, 1.26 V | 1.1817 | 83.16 | 22.02 | 25.91 | 87.15 | 89.75 |
| ss, 85 C, 1.14 V (ss) | 0.8525 | 78.74 | 18.89 | 17.70 | 81.19 | 77.35 |
| ss, 85 C, 1.26 V | 0.8525 | 80.92 | 20.69 | 19.17 | 81.26 | 77.57 |
| ff, -40 C, 1.14 V | 1.1622 | 83.04 | 25.11 | 26.63 | 72.41 | 75.57 |
| ff, -40 C, 1.26 V (ff) | 1.1622 | 85.41 | 27.45 | 29.44 | 72.09 | 75.03 |
| ff, 85 C, 1.14 V | 0.8705 | 68.43 | 19.03 | 18.62 | 70.62 | 68.00 |
| ff, 85 C, 1.26 V | 0.8705 | 64.88 | 18.43 | 18.05 | 72.50 | 69.92 |

The ss and ss_cold corners share their points at both temperatures, so each is given once. The model-body columns are from `rowgm tempco` at 8148f6b, and the sign-off columns from `signoff run signoff/ota.toml` at 10ae41e, whose extracted netlist both runs use. The amplifier is the same at both commits. The longer body also carries more of the resistor's capacitance to the substrate, which the kit draws over l + 2.08 um, about 0.1 fF more in the cold.

The same run repeats the slew bench at its row's four corners. The slew figure moves by under 0.01 V/us at every corner (12.73, 11.90, 8.82 and 13.58 V/us at tt, ss, ss_cold and ff, `rowgm tempco` at 53f7b09), because the slewing first stage charges Cc with its tail current whatever Rz is. The miss at ss_cold is listed as rowgm:tempco:slew_rate beside ota:spec:slew_rate.

## Slew

The slew bench places the integrator's capacitors around the amplifier (Cs = 1 pF from an ideal input step into INN, CI = 2 pF from OUT to INN, 2 pF on OUT) and steps the output 0.7 V up from VDD/2 - 0.35 V and back. It reads the output's slope where it crosses VDD/2 on each edge, and the lower of the two is the figure. Cs and CI are the bench's own values until the integrator step gives them. The figures below are from `bash .ci/run` on a clean clone at commit 34de3f9 (extracted netlist) and from `signoff sim signoff/ota.toml slew --schematic` at commit 8360fd1.

| corner | rising, extracted (V/us) | falling, extracted (V/us) | slew figure, extracted (V/us) | slew figure, schematic (V/us) |
|---|---|---|---|---|
| tt | 12.73 | 14.01 | 12.73 | 13.85 |
| ss | 11.97 | 11.90 | 11.90 | 12.13 |
| ss_cold | 10.03 | 8.82 | 8.82 | 8.93 |
| ff | 13.59 | 16.26 | 13.59 | 14.75 |

The row misses at ss_cold by 12 % and stays in the pending list. The hand figures of the first cut, Itail/Cc for the falling edge and (I8 - Itail)/CL for the rising edge, are not bounds, because neither edge has the whole current where the output crosses the middle.

| corner | Itail (uA) | Itail/Cc (V/us) | I8 (uA) | (I8 - Itail)/CL (V/us) |
|---|---|---|---|---|
| tt | 21.2 | 16.8 | 58.6 | 18.7 |
| ss | 20.4 | 14.3 | 56.5 | 18.1 |
| ss_cold | 15.2 | 10.7 | 45.8 | 15.3 |
| ff | 21.8 | 19.5 | 60.1 | 19.2 |

The tail is 24 % under its design value at ss_cold for three reasons. The reference is 9 % low, mbp copies it 5 % low, and mtail gives 7.1 times the current of mbpd instead of 8 because it has 0.29 V of VSD against the diode's 0.71 V.

### Where the current goes

On the falling edge INN sits above VICM (0.67 V at the crossing at ss_cold), m2 is off and the whole tail flows through m1 into fb. The budget below follows the current from mtail to Cc at the moment OUT crosses VDD/2 at ss_cold. Each device current is the drain current of one finger times the finger count, and each node's capacitive current is the net channel current into the node. The budget closes on the current measured in series with Cc to 0.001 uA.

| path, falling edge at ss_cold | current (uA) |
|---|---|
| mtail (VDS 0.263 V, VDSAT 0.104 V) | 15.07 |
| into the gate of the off m2, from tail to INN | -1.08 |
| the off m2's residual channel current, lost on both sides | -0.06 |
| difference of the sinks m3a and m3b, from fa 48 mV below fb | -0.53 |
| mirror error of m5b against m5a, 12 to 24 mV from triode | -0.36 |
| folding, mirror and cascode nodes together | +0.03 |
| into ob, mostly the gate-drain capacitance of m7 | -0.15 |
| through Cc | 12.92 |

12.92 uA into 1.421 pF is 9.09 V/us, and ob still rising brings the output's slope to 8.93 V/us. The largest loss is the pair itself. Because the pair's n-well is tied to tail, the off m2 keeps its depletion gate-to-bulk capacitance (0.75 fF a finger, 0.19 pF for 256 fingers) between tail and INN. INN returns towards VICM at 5.6 V/us during the edge, which draws 1.08 uA from the tail while tail holds still. The low-voltage cascode mirror does reach the edge of triode on this edge (m5a and m5b have 24 and 12 mV of margin), but it costs only 0.36 uA.

The rising edge is set by the second stage. m7 is off at the crossing, and m8's 44.8 uA at ss_cold splits into the load (22.9 uA), CI (7.8 uA), Cc (13.5 uA) and OUT's own device capacitance (0.6 uA), so the output rises at (I8 - I_Cc - I_CI - I_par)/CL = 11.45 V/us, against 11.49 V/us measured. At tt the rising edge is the lower one (13.85 V/us on the schematic) for the same reason. There the first stage is overdriven, ob falls to 0.21 V and m4b and m6a run in triode.

These budgets come from an ngspice transient of the slew bench's configuration on the schematic netlist at commit 51e45ad, before the power-down pulls were added. The run used the corner lines of the sign-off's header, one thread and a fixed step of 0.1 ns. Its netlist was a copy with 0 V sources in series with the drains of the first-stage groups, the sources of m1, m2, m4a, m4b, m6a and m6b, and Cc. Its slopes (8.93 V/us falling and 11.49 V/us rising at ss_cold) equal the bench's schematic figures, and the same deck on the extracted netlist gave 8.79 V/us, against 8.82 V/us for the bench at 34de3f9.

### Changes that move the figure

The falling slope follows the tail current almost exactly, because the largest loss grows with the slope. The table gives the same deck at ss_cold, at the same commit, on copies of the schematic netlist with one change each.

| change | falling (V/us) | rising (V/us) |
|---|---|---|
| none | 8.93 | 11.49 |
| mtail 48 to 54 fingers | 10.01 | 10.74 |
| mtail 54 and m8 132 to 144 fingers | 10.01 | 12.18 |
| m6's gate 50 mV below vcp (an ideal shift), 0.06 V of margin on m5 | 9.00 | 11.49 |
| sinks at L = 2 um, same current | 9.03 | 11.44 |

A larger tail alone lowers the rising edge, because the current through Cc comes out of m8's budget, and the extracted rising edge already reads only 10.03 V/us. The sinks must grow with the tail, because at ff they carry no more than the tail now. Mirror margin and sink length each move the figure by less than 0.1 V/us. The sizing step must therefore set the tail, m8 and the sinks together from a model of this bench, with the gate capacitance of the off input device and the second stage's share into CI and Cc. The point is left as it is until then.

## Offset

The kit's mismatch model moves only the threshold. With the mismatch switch on, each instance's threshold is shifted by a Gaussian draw of sigma A/sqrt(W L), with W and L in um and A = 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt. The model's mobility and oxide mismatch lines are commented out, so there is no current-factor term. The netlist writes one instance a finger, so a device of N fingers has sigma A/sqrt(N W L), as one device of the whole area would. The slope of a pair's difference is sqrt(2) times A, 15.4 mV um for the pfet, which agrees with the 14.2 mV um of the design review's 16-sample check of a 10/1 pair.

The input-referred sigma of the follower is the root-sum-square of three terms. The sinks and the mirror are referred to the input through their gm over gm1. The gm values are from an ngspice operating point of the offset bench's follower at tt on the schematic netlist at commit b19d466, with the sign-off's tt lines, mismatch off and one finger of each device multiplied by its count.

| term | devices | one finger (mV) | one side (mV) | pair difference (mV) | gm over gm1 | at the input (mV) |
|---|---|---|---|---|---|---|
| pair | m1, m2, pfet, 256 fingers of 1 x 0.35 um | 18.41 | 1.150 | 1.627 | 1 (gm1 = 197.8 uS) | 1.63 |
| folding sinks | m3a, m3b, nfet, 120 fingers of 1 x 1 um | 5.456 | 0.498 | 0.704 | 504.9/197.8 = 2.55 | 1.80 |
| mirror | m5a, m5b, pfet, 20 fingers of 1 x 1 um | 10.89 | 2.435 | 3.444 | 116.6/197.8 = 0.59 | 2.03 |
| total | | | | | | 3.16 |

The sinks and the mirror each add more than the pair. The sinks run at 2.55 times gm1, and the mirror has 20 um2 a side against the pair's 89.6 um2.

| run | mean (mV) | sigma (mV) | outside 5 mV | worst (mV) |
|---|---|---|---|---|
| hand sum | | 3.16 | | |
| offset row, 40 samples at tt, extracted, `bash .ci/run` at 34de3f9 | -0.04 | 3.31 | 6 of 40 | +7.24 |
| `signoff sim signoff/ota.toml offset --samples 40` at b19d466, extracted | -0.43 | 3.11 | 5 of 40 | +7.23 |
| the same at b19d466, schematic (`--schematic`) | 0.00 | 2.94 | 4 of 40 | -7.34 |

The three runs draw different values for the same seed. The extracted netlist orders the devices otherwise than the schematic, and the layout changed between b19d466 and 34de3f9. The systematic offset at tt with mismatch off is -0.35 mV on both netlists (`--samples 0` at b19d466). A sigma of 1.5 mV is needed for 40 samples to fall within 5 mV with some confidence, so every term must come down by about half. That is the offset budget of the sizing step.

## Power-down

With PD asserted, minvn pulls pdb low and msw opens the IBIAS path. moffbn, moffcn and moffob pull vbn, vcn and ob to VSS. moffbp, moffcp and moffoa pull vbp, vcp and oa to VDD, and moffout pulls OUT to VDD. mofftail, mofffa, mofffb and moffpa pull tail, fa, fb and pa to VDD, and moffpb pulls pb to VSS. Every net of the amplifier other than INP and INN is then held at a rail, so the amplifier wakes from the same state however long it was off. `circuit.floating_in_power_down` finds the nets that no conducting device holds, and tests/test_circuit.py holds that list empty and shows that removing any one pull device leaves its node floating.

Current can then flow only through an off device. The table lists the device that stands off in each path and its leakage at ff, 85 C and 1.26 V, where the simulated total is 0.348 uA (0.169 uA at the IBIAS pin and 0.179 uA at VDD). The leakages are the drain currents of one finger times the finger count, from an ngspice operating point of the schematic netlist at commit 4d77186, fed as in the op bench with PD high and with the corner lines of the sign-off's op run at that point.

| path | stands off | L (um) | leakage (nA) |
|---|---|---|---|
| IBIAS pin into vbn and moffbn | msw (gate at PD) | 0.5 | 169 |
| VDD through m5b into pb and moffpb | m5b (gate oa at VDD) | 1 | 94 |
| VDD into pdb and minvn | minvp | 0.5 | 49 |
| VDD into vcn and moffcn | mcn (gate vbp at VDD) | 1 | 28 |
| VDD through mofffa and mofffb to VSS | m3a, m3b (gate vbn at VSS) | 1 | 4.9 |
| OUT, held at VDD by moffout, to VSS | m7 (gate ob at VSS) | 0.5 | 1.8 |
| fb, at VDD, into ob and moffob | m4b (gate vcn at VSS) | 0.5 | 0.6 |
| vbp and vcp to VSS | mbp, mcp (gate vbn at VSS) | 1 | under 1 |

The devices in the second column are exactly those that `circuit.standing_off_in_power_down` finds, and the tests hold the topology's marks equal to that set, so the point reader keeps each of them at L = 0.5 um or more.

OUT is pulled to VDD and not to VSS. If OUT were at VSS, m8 would hold the whole supply at VSG = 0. msw shows what a pfet leaks in that state at ff, 85 C and 1.26 V (42 nA a finger at L = 0.5 um), and m8 has 132 fingers. With OUT at VDD, m8 has no VSD and the off m7 stands off instead.

The same reasoning sets the direction of the other pulls. With tail, fa and fb at VDD, the pair and mtail hold no voltage, and the nfet sinks block. Pulled to VSS instead, mtail (48 fingers) would stand off at VSG = 0. pa goes to VDD with oa, so that m5a and m6a hold no voltage. pb goes to VSS. A first version pulled pb to VDD as well, which left m6b alone across the supply at VSG = 0, where before the pull m5b and m6b had shared it. The power-down current at ff, 85 C and 1.26 V rose from 0.306 to 0.979 uA in that version (the same kind of operating point, on a working tree that was not committed). With pb at VSS, m5b (L = 1 um) blocks and leaks 94 nA.

msw is a pfet with its source at the pin and its gate at PD. An earlier nfet switch sat between the pin and the mref diode with its gate at VDD. Its source was at vbn, so its gate drive was cut by vbn and by its body effect. At ss_cold it ran below threshold (vbn 0.553 V against a threshold of 0.71 V) and needed 192 fingers. In operation the pfet's VSG equals the pin voltage, which rises until the switch carries the reference, so four fingers suffice. The cost is the drop of 0.15 to 0.24 V at the pin, described under the reference current.

Rz is poly for a similar reason. The earlier nulling resistor was an nfet in triode (mrz) with its gate at VDD and its channel at ob, which sits at VGS(m7), 0.62 V at ss_cold. That left mrz 0.5 V of gate drive against a threshold near 0.72 V. It read about 0.7 MOhm and practically disconnected Cc, which gave a phase margin of -29 degrees at ss_cold. The poly resistor is 3.6 to 4.8 kOhm at every corner in simulation.

The power-down current over the row's at list is given below in uA, on the extracted netlist, from `bash .ci/run` on a clean clone at commit 34de3f9. Every operating point of the op bench converged by gmin stepping, with no source stepping and no transient fallback.

| corner | -40 C, 1.14 V | -40 C, 1.26 V | 85 C, 1.14 V | 85 C, 1.26 V |
|---|---|---|---|---|
| tt | 0.0005 | 0.0006 | 0.054 | 0.057 |
| ss, ss_cold | 0.0005 | 0.0006 | 0.0081 | 0.0086 |
| ff | 0.0007 | 0.0008 | 0.330 | 0.348 |

Figures under about 0.01 uA are at the simulator's tolerance. Before the pulls were added, the point at tt, -40 C and 1.14 V converged only through ngspice's transient operating point, and the tail and folding nodes settled at 0.15 to 0.23 V in the cold and near VDD in the heat, wherever their leakages balanced (operating points of the schematic netlist at commit 88ee272, fed as in the op bench, at tt and ss_cold at -40 C and at ff at 85 C).

## Quiescent budget

The quiescent current counts the VDD and IBIAS pins. The simulated currents are from the op bench's follower, with OUT at 0.45 V, so m8 carries more than in the ac bench.

| branch | devices | designed (uA) | tt (uA) | ss (uA) | ss_cold (uA) | ff (uA) |
|---|---|---|---|---|---|---|
| reference, IBIAS pin | msw, mref | 5 | 4.88 | 4.82 | 4.53 | 4.91 |
| pfet bias diode | mbpd, mbp | 2.5 | 2.62 | 2.54 | 2.16 | 2.68 |
| pfet cascode bias diode | mcpd, mcp | 1.25 | 1.19 | 1.16 | 0.97 | 1.21 |
| nfet cascode bias diode | mcn, mcnd | 2.5 | 2.48 | 2.28 | 1.92 | 2.61 |
| first stage, tail and folded branches | m3a, m3b | 50 | 45.46 | 45.89 | 38.29 | 43.58 |
| second stage | m8, m7 | 55 | 60.29 | 57.82 | 47.22 | 62.24 |
| total | | 116.25 | 116.92 | 114.50 | 95.09 | 117.24 |

Over the power-down row's at list, the op bench's quiescent current reaches 133.8 uA at ff, 85 C and 1.26 V. The quiescent row itself is held only at the four corners.

## Schematic results

The figures below were made with `signoff sim signoff/ota.toml op ac --schematic` at commit ea1588e, on the netlist that `rowgm views` writes from designs/ota/point.toml (equal to designs/ota/ota.spice).

| corner | gain (dB) | ugf (MHz) | pm (deg) | cl (pF) | iq (uA) | ipd (uA) |
|---|---|---|---|---|---|---|
| limit | at least 60 | at least 10 | at least 60 | at least 2 | at most 150 | at most 1 |
| tt | 82.6 | 25.2 | 91.1 | 2 | 116.9 | 0.0023 |
| ss | 78.7 | 20.5 | 94.6 | 2 | 114.5 | 0.0070 |
| ss_cold | 79.7 | 20.0 | 98.6 | 2 | 95.1 | 0.0002 |
| ff | 85.4 | 30.4 | 87.0 | 2 | 117.2 | 0.0004 |

The operating points, node voltages and device capacitances above come from ngspice runs outside the project, at the same commit. Each run uses the ac bench's circuit (OUT at VDD/2) or the op bench's follower (OUT at VICM) with the corner's model header from the sign-off run, and prints the first finger of every device after `op`, with one thread. Their quiescent currents equal the op bench's to 0.01 uA.
