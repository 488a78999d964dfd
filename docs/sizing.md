# Amplifier sizing

`rowgm size` sizes the folded-cascode amplifier of rowgm/circuit.py from the gm/ID tables, the passives table and the integrator's study, and writes build/views/ota/point.toml and predictions.toml. `make accept` copies both into designs/ota/sized/, where the sign-off's rebuilt check holds them equal to a fresh run, and makes the sized point the signed-off one, designs/ota/point.toml, from which the views and the integrator are drawn. The sized point has been signed off since d6591e2, and since bda04e3 it is the point drawn with the matched roles' gm/ID ranges: it meets every binding row that has a bench after extraction, within the layout budget, except the offset row at ss_cold (see Offset budget and Status). The hand-sized first cut is kept in designs/ota/first-cut/.

## Model

Every figure comes from table lookups at each corner's own transistor tables (tt, ss, ss_cold, ff and the extra table corner ff_hot at 85 C and 1.26 V), with that corner's MIM and res_xhigh_po values from the passives table. Each corner at an end of the supply range is also taken at the other end on the same tables (ss and ss_cold at 1.26 V, ff and ff_hot at 1.14 V, named ss_1.26v and so on), because the sign-off's over_ranges rows hold the ac rows at both supplies at every process; like ff_hot, these corners are judged by their ac rows only.

| part | how it is computed |
|---|---|
| bias | the currents that the mirrors set, solved in 25 fixed passes: the bench's pfet feed into IBIAS, the drop of msw, each copy at its own VDS, the pair balanced and the output at VDD/2 (ac) or at VICM (follower); the mirror's input side (oa and pa) by bisection on pa in each pass, because at hot ff m6a runs in triode and a plain update swung between the rails |
| small signal | gm, gmb, gds and the terminal capacitances of each finger at its bias, from the tables of the finger's own width, times its fingers; each net adds its own wiring for every finger terminal on it, from the committed wiring table, and fb adds its couplings to the inputs and to fa |
| response | the first cut's model (folding share, DC gain, second pole, zero, pole of Rz, mirror pole and zero, folding pole); the unity-gain frequency is the crossing of the full model, found by bisection |
| slew | the slew bench itself: on the falling edge the tail less the sinks' difference reaches Cc while the off m2's gate draws CI/Ctotal of the output's slope; on the rising edge the lower of the tail into Cc and m8's current left after the tail for the load and CI; either edge at most 0.35 V times 2 pi beta fu |
| offset | three matched pairs, each sqrt(2) times one device's sigma from the passives table at its own gm/ID and width, the sinks and the mirror referred through their gm over gm1; and the follower's offset without mismatch, with the pair at rest and ob at m7's VGS, the difference of the output branch's two sides (m3b under m4b, and m5b copying oa under m6b, each with its own drain voltages solved by bisection) over gm1 |
| power-down leakage | every device that stands off a supply path in power-down (rowgm/circuit.py marks them), its fingers times the drain current of one finger at VGS = 0 with the whole supply across it, from the tables of ff_hot (ff, 85 C, 1.26 V); two off devices in series leak less than either, so the sum bounds the row from above |

The wiring comes from the table that the request's `wiring` key names (designs/ota/wiring.toml, read from the project's root), which gives each net's wiring capacitance over its finger terminals (Amplifier layout, Wiring table). The model takes it on fb, oa, ob and OUT, the nodes of the folding pole, the mirror pole and the two poles of the second stage, so a table that lacks one of them, or a missing or garbled table, stops `rowgm size` with the net or the file, and nothing is written. The couplings from each input to each folding node and from fa to fb are taken out of the nets' wiring a terminal and kept as terms of their own, each as a capacitance for every finger of one input device (the table's terminals on INP). fb takes its couplings to the inputs once, since the inputs are driven or at ac ground, and its coupling to fa twice, since the two folding nodes swing in opposite senses. A table that lacks one of these couplings stops `rowgm size`. The committed table, written from the extraction of the signed-off point's own layout (bda04e3; Amplifier layout, Wiring table), gives 0.309 fF a terminal on fb with every coupling in it, 0.270 fF without the 4.58 fF from INP, the 0.20 fF from INN and the 0.66 fF from fa, and 0.746 on oa, 0.541 on ob and 0.527 on OUT. The first cut's table at 036d433 gave 0.159 (0.135 without the couplings), 0.407, 0.376 and 0.432 fF, the table of the one-column layout at ea5abc3 0.540, 0.907, 0.799 and 1.167 fF, and one figure of 0.8 fF had served every net before that.

The resistor is taken both at the model card's value, which the design must meet, and at ngspice's, which lacks the body's temperature coefficient; predictions.toml gives the second under `corner` and the first under `model`.

## Procedure

| step | sets | from |
|---|---|---|
| load | Cs, CI, Cp and the applied load | the integrator's study at the pass's VICM, with the amplifier's input from the previous pass (the request's 0.57 pF in the first) |
| offset | pair fingers, the sinks' and the mirror's gm/ID and lengths | the request's shares of a 1.5 mV sigma at tt: at each gm/ID of the role's range the shortest length that meets its share, and of those that leave the pair's devices 20 mV of headroom at ss_cold, the one with the least capacitance on the role's node (fb for the sinks, oa for the mirror), the lower gm/ID on a tie; the pair's fingers rounded up and the sinks' and the mirror's to the nearest multiple of four, which the common-centroid blocks need; the report names each corner of the specification where the sigma passes 1.5 mV or the systematic offset 0.5 mV either way, which the search does not hold |
| standoff lengths | longer roles | while the standoff devices' leakage exceeds the power-down row less the current margin (0.97 uA), the role of the leakiest device that has a longer length in the request takes it; a fixed device or a diode keeps its length and stops the sizing if it alone breaks the row |
| bias diodes | the lengths of mcnd and mcpd | the most headroom of the devices that they bias at every corner of the specification, a length without any bias at a corner passed over; at hot ff m6a runs in triode at every length of mcpd, so that corner would pull vcp up until m5a starves at ss_cold |
| sinks over tail | the sinks' fingers | each sink at least 1.02 times the tail at every signed corner |
| compensation | Cc, then Rz | the largest Cc whose slew figure meets the target at every corner and whose single-pole crossing reaches the unity-gain row with its margin at every corner of the ac rows, Rz for the zero at the request's zero_ratio (0.85) of the single-pole crossing at tt |
| second stage | m8 and m7 | the fewest m8 fingers that hold the row and the request's margin_deg (70 degrees) at every corner with both resistor values, and the rising edge |
| lengths | cascodes, then the driver | longer until the gain holds 66 dB at every corner, hot ff among them |
| tail | the tail current | the least whole uA, scanned upwards, whose design meets every row with margin; the quiescent current is judged at it |
| VICM | the input common mode | the sweep below, keeping the value that meets every row with the least top-plate switch charge |

The integrator's study and the sizing run in turn until Cp moves by less than 2 % and VICM stays, at most five passes. When no tail current holds the phase margin at the slew target, the target is lowered in steps and the report says that the slew row is not held.

The search is decomposed. The matched roles' gm/ID and length are taken from their ranges by their own rows (offset share, headroom and the capacitance on their node, as in the table), each other length by its role's own rows (leakage, headroom, gain), and only the designs of the tail scan are judged on the full model at every corner: at most 17 tail currents (10 to 40 uA in 2 uA steps and the one below the first that holds) at each of at most six slew targets, so no more than 102 designs a pass and 510 in five passes. A tail range that would ask for more than 120 designs a pass stops the sizing (MOST_CANDIDATES). Every loop inside a design has a count. The request gives the sinks' role gm/ID 12, 14 and 16 and the mirror's 10, 12 and 14; the other roles give one value each, and the sizing refuses a range for them, because their own rows (the folding pole, the second stage's pole, headroom) are not yet a search of their own (open under rowgm:sizing:size).

The request draws every device at `width` (2 um) and the pair at `pair_width` (4 um), each one of the widths with tables. At 0.75 um each pair finger couples its gate to its own folding node by about 0.05 fF whatever its width (8.36 fF from 160 fingers at 2 um and 4.58 fF from 80 at 4 um, `signoff run signoff/ota.toml --only drc,lvs,pex` and `rowgm wiring write` on copies of 40940fc with the points that `rowgm size` drew at pair_width 2 and 4, against 17.9 fF from 319 at 1 um on the tree of 036d433), so the pair takes 4 um fingers to keep that coupling under the layout budget of 5 fF.

## Power-down leakage

The sized point's standoff devices leak 0.337 uA at ff_hot by the model (predictions.toml, leakage section), msw 223.5 nA, minvp 55.9 nA and m5b 39.6 nA of it; the nfets leak under 1 nA each. The sign-off reads at most 0.304 uA, at ff, 85 C, 1.26 V, so the model is 11 % above it (`signoff run signoff/ota.toml` on the tree of d39e1de, as on that of bda04e3, whose second stage was smaller); for the point of d6591e2, whose mirror had 64 fingers of 2 x 1.5 um, it gave 0.441 uA against 0.408. The schematic of the previous sized point, on 1 um fingers, drew 0.341 uA at ff, 85 C, 1.26 V in the op bench, and the model gave 0.366 uA, 7 % above it (`signoff sim signoff/ota.toml op --schematic` with the views of the sized point of 1ef1290; 0.325 uA at 1.14 V). tests/test_sizing.py holds each device's term to the tables' current at VGS = 0, a pfet finger at L = 2 um to 0.93 nA at 1 um and 1.41 nA at 2 um, a mirror with one finger more than its share of the row failing and one finger fewer holding, and the lengthening order with unequal leakages.

## Second pass

`rowgm differences` (`make differences`, outside CI) reads a point's extracted ac figures from a values file of the sign-off, models the same point at every corner of the sizing with ngspice's resistor, and writes designs/ota/differences.toml: at each corner the extracted gain and phase margin less the model's and the extracted unity-gain frequency over the model's. Each corner is read at the values file's point of the same process, temperature and supply (ff_hot at "ff temp=85 vdd=1.26", ff_1.14v at "ff temp=-40 vdd=1.14" and so on). The table counts its passes and records a digest of the point's sizes: a pass past the request's `second_passes` (3) is refused, and so is a pass whose point has not moved since the last one, which ends the passes. When the request names the table with a `differences` key, `rowgm size` adds the differences to every figure of the model before it judges a row, and writes the model's own gain, unity-gain frequency and phase margin beside the carried ones in predictions.toml, with the differences under `carried`. A table that is missing, garbled or short of a corner stops the sizing.

The committed table is the third pass, of the signed-off point of bda04e3 (`rowgm differences` on the tree of bda04e3 after its sign-off, the second pass being the previous table): the extraction lies 0.11 to 0.54 dB above the model in gain, 0.979 to 1.032 times its unity-gain frequency, and from 4.49 degrees below (ff_hot) to 3.51 degrees above (ss_cold) its phase margin. Carried into the sizing on a copy whose request names the table, those differences left no tail current that held 65 degrees at hot ff at 9.9 V/us, so the sizing lowered its slew target to 8.8 V/us, with Cc at 26.65 um and a tail of 27 uA at VICM 0.40 V, and its point would miss the slew row (`rowgm size` on a copy of bda04e3). The request therefore does not name the table, and the point of bda04e3 kept 64.42 degrees at ff, 85 C, 1.14 V after extraction, 4.4 degrees over the row rather than the request's margin of 5 then. The request's margin_deg now stands for what the table measured, and more (The sized point). The second pass, of the point of d6591e2, had put the extraction 4.52 degrees under the model at ff_hot and, carried, had lowered the target to 8.8 V/us in the same way (`rowgm size` on a copy of cc9fbd4). The first pass was of the sized point of 036d433 on 1 um fingers, whose extraction lay 1.2 to 11.0 degrees below the model's phase margin; carried into the sizing of 1 um fingers it left no design within the quiescent current row (152.2 uA at tt at 17 uA of tail, `rowgm size` on the tree of 1ef1290 with the table named). The three passes are the request's count, so a fourth is refused.

## A request with other rows

The search was run on copies whose limits raise the unity-gain frequency row (and its over_ranges row in signoff/ota.toml) from 10 MHz, the row's target being 1.3 times it. At 15 MHz, a target of 19.5 MHz, the sizing drew the signed-off point again, because the slew target already asks for 21.8 MHz (`rowgm size` on a copy of fbebe03; on a copy of cc9fbd4 it drew the point of d6591e2 again, and `signoff sim signoff/ota.toml ac --schematic` on that copy met the 15 MHz rows with 25.35 MHz at least). Against the schematic of the point of bda04e3 (`signoff sim signoff/ota.toml ac --schematic` on its tree) the predictions with ngspice's resistor are 5.5 to 6.6 % under in unity-gain frequency, because the model carries the layout's wiring and the schematic does not, and within 0.54 dB in gain. Rows above the slew ratio cost the design: Cc is bounded at every corner of the ac rows by the single-pole crossing at the row with its margin as well as by the slew target (fbebe03), and with that bound the sizing stops at 18 MHz, where the least tail current that holds the other rows, 33 uA, draws 190.6 uA at tt against the quiescent current row, and at 20 MHz, where no second stage of 400 m8 fingers or fewer holds 65 degrees at 40 uA (`rowgm size` on copies of fbebe03). Before that bound (cc9fbd4) the 20 MHz request stopped because Cc, taken as the largest that slews at the target, held fu at the slew ratio of S3 (ss read 17.06 MHz at 40 uA).

## The sized point

The figures of this section are from `rowgm size --request designs/ota.toml` on the tree of d39e1de; the point equals designs/ota/sized/point.toml and designs/ota/point.toml. No tail current from 10 to 40 uA held 70 degrees at every corner at the slew row's target of 11 V/us, so the sizing kept the amplifier stable first and lowered the target to 9.9 V/us. Both passes took a tail of 26 uA at VICM 0.35 V, where it settled. The pair has 80 fingers of 4 x 0.75 um a side and every other device 2 um fingers. Of the ranges the mirror took gm/ID 10, 28 fingers at L = 2 um a side, and the sinks gm/ID 16, 48 fingers at L = 4 um. m8 has 86 fingers and m7 14, mtail 31, the cascodes 10 (nfet, L = 0.5 um) and 12 (pfet, L = 0.35 um), mref 8 at L = 4 um with mcnd at 8 um and mcpd at 3 um. Cc is 25.09 um square and Rz 4.3 um. The load from the study at ss is Cs 0.782 pF, CI 1.554 pF and Cp 0.680 pF, of which the amplifier's input is 0.584 pF.

Three request keys set the phase margin. margin_deg is 10 degrees, so the model holds 70 degrees at every corner: the extraction takes 1.2 to 2.5 degrees driven at INP (Amplifier layout, Results), and the model sees neither the common mode that a drive at INN moves through tail's 144 fF to VSS, which takes 3.0 to 4.4 degrees more, nor the crossing of ss, 85 C, 1.14 V with res and cap low, which `rowgm tempco` holds and which reads 1.7 degrees under ff, 85 C, 1.14 V. zero_ratio is 0.85, so the zero lies below the single-pole crossing at tt, because at 85 C Rz's body is 13 % lower and moves the zero up. And the first pass starts at VICM 0.35 V. Of the requests tried (`rowgm size` on copies of 7516df4), margin_deg 10 kept the slew target of 9.9 V/us only with zero_ratio 0.85 and the first pass at 0.35 V; with zero_ratio 0.9 to 1 the first pass lowered the target to 9.35 or 8.8 V/us at margins of 7 to 10 degrees (0.9 with 8.5 from 0.35 V kept it), and the later passes do not raise it again (Flow.stable); from 0.40 V, zero_ratio 0.85 with margin_deg 8 drew VICM 0.40 V. With margin_deg 5 and zero_ratio 1 the point of bda04e3 read 56.75 degrees driven at INN at that crossing and 58.28 at ff, 85 C, 1.14 V with Rz's body at the model card's resistance (`rowgm tempco` on the tree of 2d7e5cd); this point reads 61.72 and 63.41 (`rowgm tempco` on the tree of d39e1de). The other requests tried, and the points drawn by hand, are in the message of d39e1de.

The point and the wiring table were brought to agree by passes outside CI: each point was drawn, extracted and written into a table with `rowgm wiring write`, and the sizing was run again on that table. On the table of the point of bda04e3 the sizing drew this point, and on this point's own table, the committed one, the same point again (`make wiring` and `rowgm size` on the tree of d39e1de). With the table of d6591e2 the sizing drew m8 at 78 fingers and Rz at 3.795 um; on that point's table m8 77 and Rz 3.8 um; and on the table of that point the same point again (`rowgm size` on copies of the tree of e40d2b8 with the ranges and each table in turn). The point of d6591e2, with the mirror at gm/ID 14, had 64 mirror fingers of 2 x 1.5 um a side, 44 sink fingers, a tail of 25 uA at VICM 0.40 V, m8 91 and m7 15. It had been reached the same way from the first cut's table (m8 84, 92 and 91 in turn). The point of 199344b, with the pair on 2 um fingers, had 160 pair fingers a side; the point of 1ef1290, on 1 um fingers, a tail of 15 uA and 319 pair fingers of 1 x 0.75 um; the point of 036d433, before the leakage and the couplings were modelled, a tail of 14 uA.

| VICM (V) | tail headroom at ss_cold (V) | top-plate fingers | switch charge (fC) | beta | meets |
|---|---|---|---|---|---|
| 0.35 | 0.123 | 23 | 2.85 | 0.500 | yes |
| 0.40 | 0.077 | 33 | 9.54 | 0.500 | no |
| 0.45 | 0.032 | 138 | 29.54 | 0.500 | no |
| 0.50 | -0.008 | none | | | no |
| 0.55 | no bias | none | | | no |

At 0.40 V the design of the last pass, drawn at 0.35 V, reads 9.43 V/us at ss_cold by the model against the target of 9.9, and at 0.45 V 8.67 V/us, because the tail loses headroom; at 0.50 V no top-plate switch of 500 fingers or fewer is within 5 % of R1, and at 0.55 V the model finds no bias at ss_cold (the reasons of the sizing's sweep, printed by a copy of `rowgm size` that reports them, which is not committed, on the tree of d39e1de; the same figures on that of bda04e3).

## Slew, unity-gain frequency and current

Slew and unity-gain frequency are one ratio through the pair's gm/ID (S3). At ss_cold the pair runs at gm/ID 20.07 and 73 % of the tail reaches Cc, so the lowered target of 9.9 V/us needs 21.8 MHz, above the row's 13 MHz with margin. The model crosses at 33.6 MHz there with the model card's resistor (predictions.toml of d39e1de). More tail current only scales Cc, so the ratio stays; what the full target lacks is phase margin at hot ff, where the second stage's pole falls with gm7. With the model's hot-ff bias mended, holding 65 degrees at ff_hot at 11 V/us took 350 m8 fingers and a quiescent current of 220.9 uA at tt in a trial of the sizing's design steps at a tail of 28 uA with the mirror at gm/ID 12 (Search.design on a copy of the request, with the model of b722f85), against the row's 150 uA. The sized point draws 142.9 uA at ff and 141.8 uA at tt by the model, and 155.3 uA at ff_hot, a corner that the quiescent current row does not hold; the sign-off reads 142.75 uA at ff (`signoff run signoff/ota.toml` on the tree of d39e1de). The point of bda04e3, with 77 m8 fingers, read 134.74 uA.

## Offset budget

| term | devices | gm/ID | area a side (um2) | at the input (mV) |
|---|---|---|---|---|
| pair | m1, m2, 80 x 4/0.75 | 17.8 | 240.0 | 0.882 |
| sinks | m3a, m3b, 48 x 2/4 | 16 | 384.0 | 0.747 |
| mirror | m5a, m5b, 28 x 2/2 | 10 | 112.0 | 0.840 |
| total | | | | 1.429 |

The terms are the predictions' at tt (designs/ota/sized/predictions.toml of d39e1de, the same as at bda04e3); the gm/ID of the sinks and the mirror are their roles' choices and the pair's its own at the bias. One device's sigma is the threshold slope (10.572 mV um for the pfet and 5.297 for the nfet, the same at 1 and 2 um to five digits) times the share of a threshold step that reaches VGS at the device's gm/ID, over the square root of the area; a pair enters as sqrt(2) times one device, and the sinks and the mirror through their gm over gm1. tests/test_sizing.py holds the three terms against this formula. At gm/ID 10 the mirror meets its share with 112 um2 a side, against 192 um2 at gm/ID 14 in the point of d6591e2, and oa carries 58.9 fF of wiring against 96.3 fF. At tt the 40 samples of the sign-off read a standard deviation of 1.51 mV, all within 5 mV, the worst +3.26 mV (`signoff run signoff/ota.toml` on the tree of d39e1de; 1.65 mV at bda04e3, whose second stage was smaller, one instance's size moving the draws), against 1.429 mV predicted; `rowgm second-look` holds the two within a factor of 1.4. The point of d6591e2 had terms of 0.882, 0.745 and 0.857 mV (1.438 mV) and read 1.62 mV.

The shares split the budget at tt, and the search holds it there. At the other corners of the offset rows the sign-off runs 40 samples each and the offset without mismatch, and the model gives both figures; `rowgm size` prints each corner where the sigma passes the request's 1.5 mV or the systematic offset its 0.5 mV either way, three sigma and the systematic part together filling the row's 5 mV.

| corner | sigma, model (mV) | systematic, model (mV) | without mismatch, extracted (mV) | samples, mean and standard deviation (mV) | worst (mV) | outside 5 mV |
|---|---|---|---|---|---|---|
| tt | 1.429 | -0.075 | -0.043 | +0.34, 1.51 | +3.26 | 0 of 40 |
| ss | 1.427 | +0.138 | +0.163 | +0.56, 1.53 | +3.52 | 0 of 40 |
| ss_cold | 1.737 | +1.257 | +1.467 | +1.97, 1.94 | +5.82 | 4 of 40 |
| ff | 1.475 | -0.153 | -0.112 | +0.27, 1.53 | +3.23 | 0 of 40 |

The model's figures are those of designs/ota/sized/predictions.toml and the others those of `signoff run signoff/ota.toml`, both on the tree of 376ee68. The offset row fails at ss_cold, where 4 of the 40 samples lie outside 5 mV; it is listed as ota:spec:offset_over_corners. There ob sits at m7's VGS, 0.66 V, and oa at VDD less m5's VSG, 0.37 V (operating points of the schematic of 376ee68 at ss_cold, with every device's VDS, VDSAT, gm and gds printed by a script that is not committed). The 0.29 V between them moves m5b's drain through m6b, whose intrinsic gain at L = 0.35 um is 8 to 13, and the sinks stand at VDS 0.103 V against a VDSAT of 0.079 V, so that a few millivolts between fa and fb move their currents; the two sides add about equally to the +1.47 mV. The mirror's term also grows at ss_cold, to 1.20 mV. No point within a tenth of the present area holds both budgets at ss_cold, because within that area the mirror stays at L = 2 um, where its term alone is about 1.2 mV at ss_cold (the attempts and the runs behind this are in the notes of that pending row). tests/test_sizing.py holds the model's systematic offset within 35 % of the offset bench without mismatch on the schematic at ss_cold (+1.257 against +1.467 mV) and at ff_hot (-1.200 against -1.157 mV), each in its sign (the bench's figures from `signoff sim signoff/ota.toml offset --schematic --corner ss_cold` and `--corner ff --at temp=85 --at vdd=1.26` on the tree of 376ee68, where the schematic's 40 samples at ss_cold also leave 4 outside), and keeps the committed point's budget at ss_cold as a listed miss.

## Predictions against the extraction

| corner | gain predicted (dB) | extracted | difference | unity-gain frequency predicted (MHz) | extracted | difference % | phase margin predicted (deg) | extracted, driven at INP | at INN | schematic, at INP |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 83.13 | 83.37 | -0.24 | 29.80 | 30.54 | -2.4 | 80.01 | 79.15 | 75.70 | 81.37 |
| ss | 79.34 | 79.57 | -0.23 | 26.77 | 27.57 | -2.9 | 83.59 | 81.92 | 78.50 | 84.17 |
| ss_cold | 76.24 | 76.83 | -0.59 | 27.97 | 29.37 | -4.8 | 84.33 | 88.19 | 85.21 | 89.88 |
| ff | 85.07 | 85.31 | -0.24 | 33.11 | 33.64 | -1.6 | 74.68 | 75.09 | 71.84 | 77.16 |

The predictions are those of designs/ota/sized/predictions.toml of d39e1de with ngspice's resistor (the `corner` section), and the extracted and schematic figures those of `signoff run signoff/ota.toml` and `signoff sim signoff/ota.toml ac --schematic` on the tree of d39e1de. The largest differences are 0.59 dB of gain and 4.8 % of unity-gain frequency, both at ss_cold, within the specification's 3 dB and 20 % and within the goal of 1 dB and 10 % (0.54 dB and 1.2 % for the point of bda04e3, 0.49 dB and 0.7 % for that of d6591e2). The model takes the committed table of this layout's own wiring, which is why it lands near the extraction rather than the schematic. It predicts the phase margin through INP within 1.7 degrees at three corners and 3.9 degrees low at ss_cold, and the model has no term for the drive at INN, which the extraction reads 3.0 to 3.5 degrees under INP at these corners (margin_deg covers it, The sized point). For the point of 199344b, whose model took the first cut's table, the differences were 0.51 dB and 3.1 % and the phase margin was predicted up to 5.3 degrees high. No differences of a second pass were carried.

## Status

The sized point is the signed-off point. `signoff run signoff/ota.toml` on the tree of d39e1de passes drc, lvs, pex, the lock and the rebuilt check, and every row of the specification that has a bench: slew 10.28 V/us at ss_cold (13.64, 13.56 and 15.01 V/us at ss, tt and ff), all 40 offset samples within 5 mV (standard deviation 1.51 mV, worst +3.26 mV), the least phase margin 69.78 degrees driven at INP and 66.67 degrees driven at INN, both at ff, 85 C, 1.14 V, the least gain 76.83 dB and unity-gain frequency 26.65 MHz, at most 142.75 uA, and in power-down at most 0.304 uA. The offset rows at ss, ss_cold and ff, which signoff/ota.toml adds, hold at ss and ff and fail at ss_cold, where 4 of 40 samples lie outside 5 mV (Offset budget; `signoff run signoff/ota.toml` on the tree of 376ee68). The spec also stays open on the wake row, whose bench is not built, and the bounding box of 15689 um2 misses the 5000 um2 stretch row. The layout budget holds for the rows that `rowgm gap` reads, those driven at INP: the extraction takes 1.15 to 2.54 degrees of phase margin from the schematic, fa and fb carry 38.8 and 42.9 fF, and the inputs couple at most 4.65 fF into them (INN to fa), 93 % of the 5 fF limit (`rowgm gap`, `rowgm wiring check` and `rowgm arrangement` after that sign-off). Driven at INN the extraction takes 4.85 to 6.42 degrees, over the budget of 5 at 12 of the 13 points (Amplifier layout, Results), which `rowgm gap` does not judge. With each res_xhigh_po body lengthened to the model card's resistance, `rowgm tempco` reads 10.20 V/us at ss_cold, 63.41 degrees driven at INN at ff, 85 C, 1.14 V and 61.72 degrees at the crossing of ss, 85 C, 1.14 V with res and cap low (64.44 driven at INP). The slew row holds by 2.8 %, against a target of 9.9 V/us that the sizing lowered from 11 because no tail current held the phase margin at hot ff at the full target (S3), so the margin that the request asks for is not there. The point of bda04e3, with m8 77, m7 13 and Rz 3.8 um, had read 10.27 V/us, 64.42 degrees through INP, 134.74 uA and 0.304 uA, and with the bodies at the model card's resistance 58.28 degrees through INN at ff, 85 C, 1.14 V and 56.75 at that crossing; the point of d6591e2, with the mirror at gm/ID 14, had read 10.11 V/us, 64.08 degrees, 141.99 uA and 0.408 uA.

Three layout changes and the ranges made the point fit the budget, measured on copies of 199344b with the 2 um point drawn by the layout code of each step (`signoff run signoff/ota.toml --only drc,lvs,pex`, `rowgm wiring write` to a scratch table and `rowgm wiring check` against it, `signoff sim signoff/ota.toml ac` with and without --schematic and `rowgm gap`):

| step | change | largest loss of phase margin (deg) | fa / fb wiring (fF) | largest input to folding node (fF) |
|---|---|---|---|---|
| 0 | the point of 199344b, pair 160 x 2 um, drawn as at 199344b | 5.62 | 50.5 / 54.3 | 8.36 (INP to fb) |
| 1 | the stacked sinks split into quads of whole fours, so that no dummy sits on fa or fb | 3.32 | 44.1 / 48.0 | 8.36 |
| 2 | the pair at 4 um, 80 fingers a side, sized again | 3.14 | 38.4 / 42.4 | 4.65 (INN to fa) |
| 3 | the wiring table of the drawn point, sized again until the point stayed (d6591e2) | 3.16 | 38.4 / 42.4 | 4.65 |
| 4 | the sinks' and the mirror's gm/ID ranges, the mirror at gm/ID 10, sized again until the point stayed (bda04e3) | 2.77 | 38.8 / 42.9 | 4.65 |

At step 0 the 44 sink fingers a side filled two quads of 22, whose rows of odd count ended on a drain with a dummy there, so each folding node carried four nfet dummies of 2 x 4 um, whose gates loaded it. ngspice runs of the ac bench at tt, 85 C, 1.26 V on edited copies of step 0's extracted netlist read 68.63 degrees as extracted, 69.83 with every wiring capacitance removed, 71.25 with the drain and source areas removed, 72.66 with both, and 74.25, the schematic's figure, with the dummies removed as well. The coupling of an input into its own device's drain grows with that device's fingers, about 0.05 fF a finger at L = 0.75 um whatever the finger's width. Of 8.05 fF in a trial with a free slot before the gate rails (not kept), the gates' poly gave 4.0 fF and the poly end caps on the drain side 1.3 fF, and the gate's li and metal 2.8 fF (Magic, run with the sign-off's extraction script on copies of the flat layout with the pair's poly cut into pieces, each piece's coupling to fb read from the netlist). Neither a second free slot before the drain rail (7.37 fF), wider drain columns (8.47 fF) nor rows twice as long (8.36 fF) brought it under 5 fF, and halving the fingers by doubling their width did.

Earlier attempts, on 1 um fingers and the first cut's layout, none of them kept:

- The layout (04bbfc1). ngspice runs of the ac bench on edited copies of the extracted netlist of the point of 93a2255 showed that the wiring from INP to fb, 118 fF, took 9.8 degrees at ff, as a feedforward of the opposite sign to m1's current, and the rest of fb's wiring 2 to 4 degrees more. With the inputs' rails beside the other device's drain and a free slot outside the folding nodes' rails (Amplifier layout, Rows), the same point read 64.2 degrees at ff and 57.0 degrees at ff, 85 C, 1.14 V, against 56.2 and 50.1 before; slew 10.23 V/us at ss_cold, all 40 offset samples within 5 mV (worst -3.27 mV) and 144.1 uA at ff (`signoff run signoff/ota.toml` on a copy of 54d59a8 with the layout of 04bbfc1 and that point in designs/ota/point.toml).
- The model. At hot ff its bias had swung between the rails (m5a at 0.15 uA, m6a at 130 uA), so ff_hot read 84.6 degrees. Solved by bisection on pa, ff_hot reads 61.7 degrees for that point with ngspice's resistor, against 57.2 on the extracted netlist at ff, 85 C, 1.26 V. With it, and with the supply ends as corners, no tail current holds 65 degrees at ff_hot at 11 V/us, and the sizing keeps stability first (The sized point). That point read 59.36 degrees at ff, 85 C, 1.14 V and 7.46 V/us at ss_cold on the extracted netlist, against 65.0 degrees and 8.25 V/us by the model (`signoff run signoff/ota.toml` on a copy of the tree of b722f85, with that point in designs/ota/point.toml); its bounding box is 81255 um2, the sinks and the bias diodes at 6 um.
- Rz. Chosen by a scan for the most model margin at the worst corner (a trial on a copy of 04bbfc1 with the mended model and the scan, which was not kept), Rz went to 5.51 um; the extracted netlist read 58.5 degrees at ss, -40 C, 1.26 V, where the zero fell below the crossing and the model read 72.3 degrees, and the slew figure fell to 9.60 V/us, because the bench's midpoint then lands in the dip that follows Rz's step. On the extracted netlist of the first item's point, Rz at 5.0 um gave 67.6 degrees at ff and 62.9 at ff, 85 C, 1.14 V, and 6.0 um gave 63.7 and 65.7 (ngspice runs of the ac bench on edited copies); with the body's tc put back (lengths times 1.18 at -40 C and 0.85 at 85 C), interpolating between those runs, no length holds both corners by more than about 2 degrees.
- Source degeneration. An ideal resistor in each input's source, in edited copies of the extracted netlists of the first item's point, raised the margin at ff, 85 C, 1.14 V from 57.0 to 60.8 and 64.6 degrees with 1.5 and 3 kOhm, but the falling edge at ss_cold fell from 10.24 to 9.83 and 9.08 V/us, because on that edge the whole tail runs through one resistor and mtail, with 0.105 V of headroom at ss_cold, loses its current. Degeneration also refers the sinks' and the mirror's offset through a lower Gm, so their areas would grow by (1 + gm1 Rs) squared.
- The margin. Raising the request's margin_deg from 5 to 8 or 10 degrees, to cover the model's optimism at hot ff, on copies of b722f85: no slew target down to 7.7 V/us then holds within the quiescent current row; the least tail current that holds the other rows, 19 uA, draws 156.3 and 159.4 uA at tt by the model, against the 145.5 uA that the request's current margin allows. The request of d39e1de takes margin_deg 10 at 9.9 V/us, with the pair on 4 um fingers and the first pass at VICM 0.35 V (The sized point).

What is left: the offset row at ss_cold; margin on the slew row and on the phase margin at hot ff together, which the second pass shows the sizing cannot give at 9.9 V/us and which needs a slew-boost path or a second stage whose current is not bound by the quiescent current row at hot ff (S3), and which the held-out requests show costing current and phase margin once the unity-gain row rises above the slew ratio; the gm/ID ranges of the roles that are not matched and the finger widths' ranges, which the search does not cover yet; and the wake bench.

## Benchmark

`rowgm size` took 6 min 16 s of wall time on this machine (8 cores) on a copy of the tree of e40d2b8 with the ranges and the committed table of bda04e3, in three passes, and its point equals designs/ota/sized/point.toml; with ranges of five values for the sinks (10 to 18) and the mirror (8 to 16) and no headroom bound on the choice it took 14 min 35 s on 4 cores and found no design, every tail current leaving a device under its headroom at every corner, which is why the choice is now bounded by the pair's headroom at ss_cold (a trial not kept). Without ranges it took 4 min 1 s on 3 cores for the point of d6591e2, 3 min 21 s on 8 cores on the tree of 199344b, on 1 um fingers 5 min 34 s on the tree of 1ef1290 and 6 min 17 s on that of 036d433, 6 min 45 s on that of 54e0030 and 10 min 53 s on that of ea5abc3, and 8 min 31 s on the request of b722f85. In each pass the tail scan is repeated for every slew target that it tries. `bash .ci/run` on a clean clone, with an empty HOME, env -i and taskset on 2 cores, passed in 13 min 34 s at d6591e2, 16 min 5 s at d12d3e0 and 20 min 10 s at ea5abc3.
