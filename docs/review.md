# Review table

Each finding of the design review has a row here, with the test or run that covers it and its result, or the open row of signoff/pending that stands for it. Results of sign-off runs are from `bash .ci/run` on a clean clone at the commit named in the result.

## Design review

| finding | subject | covered by | result |
|---|---|---|---|
| R1 | offset sets the pair, sink and mirror areas | `rowgm size` sizes the pair's fingers and the sinks' and mirror's lengths for shares of a 1.5 mV sigma from the passives table at each device's gm/ID; tests/test_sizing.py holds the three terms against a hand calculation; the offset bench runs the 40 samples in every `signoff run` | the sized point of 93a2255 read 40 of 40 within 5 mV on the extracted netlist, 1.43 mV predicted, and again with the layout of 04bbfc1 (worst -3.27 mV); the sized point of b722f85 predicts 1.40 mV (Amplifier sizing, Offset budget); the signed-off hand point had 6 of 40 outside at 0f7b208 (sigma 3.16 mV, `make test` at that commit), and a held-out draw of the same point, run for the design review with 40 seeds that the project does not use, read sigma 2.88 mV with 4 of 40 outside, against 2.81 mV by hand from the pair (1.45 mV), the sinks (1.74 mV) and the mirror (1.66 mV) at 1 um; redrawn at the families' widths it has 5 of 40 outside (sigma 3.29 mV, `signoff run signoff/ota.toml` on the tree of ea5abc3) and 3 of 40 on its schematic (sigma 2.74 mV), against 2.86 mV by hand at the mismatch of each device's own width (pair 1.42, sinks 1.80 and mirror 1.71 mV, `rowgm convert` at ea5abc3); drawn by signal flow with the pair at 132 fingers it has 1 of 40 outside (standard deviation 2.53 mV, `signoff run signoff/ota.toml` on the tree of 54e0030) and 3 of 40 (2.68 mV) with the pair and the sinks stacked (036d433), and 2 of 40 on its schematic (2.57 mV), against 2.87 mV by hand; the sized point, signed off at d6591e2 and drawn with the gm/ID ranges at bda04e3, has all 40 samples within 5 mV on the extracted netlist (standard deviation 1.65 mV at bda04e3, 1.62 mV at d6591e2) against 1.429 mV predicted, and ota:spec:offset is dropped (Amplifier sizing, Offset budget) |
| R2 | slew read at the midpoint of a 0.7 V step | the slew bench (benches/slew.sp) reads the slope where OUT crosses VDD/2 on both edges and takes the lower; tests/test_slew_bench.py checks it against clamped-current amplifiers by hand, with each edge the slower in turn and 9.9 and 10.1 V/us either side of the row | lower edge 12.73, 11.90, 8.82 and 13.59 V/us at tt, ss, ss_cold and ff (34de3f9), on the first cut; the sized point reads 14.36, 13.63, 10.27 and 15.90 V/us at bda04e3 (10.11 V/us at ss_cold at d6591e2), and ota:spec:slew_rate is dropped |
| R3 | views built under build/, accepted into designs/, rebuilt pairs, schematic runs | [[rebuilt]] pairs of ota.spice, the integrator's views and the sized point and predictions (designs/ota/sized/) in signoff/ota.toml; the schematic runs are open under rowgm:check:prediction | the pairs pass; `signoff sim signoff/ota.toml ac --schematic` runs in the test command after the sign-off, read by `rowgm gap`; the sized point is the signed-off point since d6591e2, and `make accept` copies it into designs/ota/point.toml, which tests/test_point.py holds equal to designs/ota/sized/point.toml |
| R4 | one kit instance a finger, nf = 1, no m | tests/test_netlist.py (test_one_instance_a_finger, test_no_multiplier, test_finger_count_follows_the_point); LVS of the layout, one gate a finger | tests pass; LVS matches 707 devices and the 7 ports, one a finger at 1 and 2 um (`signoff run signoff/ota.toml` on the tree of ea5abc3) |
| R4 | finger scaling of the tables | tests/test_tables.py: test_lookup_against_a_direct_operating_point holds N one-finger instances, as the netlister writes them, against N lookups at a bias off the grid (ID, gm, gds within 2 %); test_two_micron_table_is_twice_the_one_micron_table holds the 2 um table against twice the 1 um table | N fingers within 0.10 % of N lookups at six points, among them the top-plate switch's triode bias at VSB = 0.45 V (`pytest -s tests/test_tables.py -k direct` at bc5c55e); the 2 um table misses by up to 60 % in ID and 100 % in gds (nfet) and 55 % in ID and 67 % in gds (pfet), a listed miss under rowgm:tables:finger_scaling, so a design takes only widths with their own tables: the request names 1, 2 and 4 um, and the 2 and 4 um tables have their own direct operating points, ac capacitances and noise runs (gm/ID tables, Second looks) |
| R5 | each corner's MIM and xhigh_po values in the predictions | `rowgm size` evaluates every corner with its own MIM and res_xhigh_po values from the passives table, the resistor both at the model card's value and at ngspice's (predictions.toml, model and corner sections) | see Amplifier sizing, Model; the comparison with ngspice is open under rowgm:check:prediction; the predictions of bda04e3 with ngspice's resistor lie within 0.54 dB of gain and 1.2 % of unity-gain frequency of the extraction at the four corners (0.49 dB and 0.7 % at d6591e2) (Amplifier sizing, Predictions against the extraction) |
| L1 | slew bench times settling | as R2; the midpoint slope equals the hand slew rate of a clamped amplifier to 0.5 % | as R2 |
| L2 | VICM at 0.45 V and the ss_cold corner in CI | vicm in designs/ota/point.toml, written to the benches' parameter file; ss_cold in the locked corners, run by every `signoff run`; the pair at L = 0.35 um in its own well tied to tail (tests/test_layout_ota.py, test_pair_in_its_own_well) | at ss_cold on the extracted netlist: 79.7 dB, 18.6 MHz, 86.8 deg (34de3f9) |
| L3 | power-down leakage of devices off across a supply path | the devices that block a supply path in power-down keep L of 0.5 um or more (tests/test_point.py, test_power_down_length_just_under), and their marks equal the devices that the topology's power-down levels show standing off (tests/test_circuit.py); the power-down row at -40 and 85 C, 1.14 and 1.26 V at every corner | at most 0.348 uA over 16 points, at ff, 85 C, 1.26 V (34de3f9) |
| L4 | split branch against common-mode charge | rowgm integrator splits each half's branch into Cs/2 and 2 R1 with an nfet reset to VSS and a pfet reset to VDD, and holds the halves' gain errors at VDD/2 within 0.1 % at the smallest resistor with every corner's switches; tests/test_integrator.py rejects one reset finger less and a difference bound that no pair reaches; the loop bench (`rowgm loop`) reports the output's common-mode drift over 64 clocks | halves 0.097 % apart at ss_cold (`rowgm integrator` at bc5c55e); with an ideal amplifier the loop's output common mode fell by 141 to 465 mV over 64 clocks, about 7 mV a clock at tt, and with no common-mode control the fall is never stopped (`rowgm loop --clocks 64` at 9ded243); open: rowgm:integrator:common_mode |
| L5 | R1 sized in the cold | rowgm integrator sizes R1 at every corner with the kit's model sheet, which holds the body's temperature coefficient, so ss_cold binds, and checks the gain error at res low and 85 C; tests/test_integrator.py rejects one grid step more resistor | 2 R1 = 30 um of res_xhigh_po_1p41: 60.3 kOhm at ss_cold, residue 9.99e-5 there; 32.8 kOhm at res low and 85 C, gain errors 0.431 % and 0.424 % (bc5c55e); the simulated resistor lacks the tc (tool row rowgm:benches:xhigh_po_temperature), and with the body lengthened to the model card's value the branch transient reads 1.019e-4 at ss_cold, over the bound, listed as rowgm:tempco:branch_residue (`rowgm tempco` at 8148f6b) |
| B1 | slew figure against the current budget | the slew bench at every corner; the first-cut document's Slew section gives the current budget of both edges at ss_cold | the falling edge at ss_cold passes 12.9 of the tail's 15.1 uA to Cc in the first cut; the sized point of bda04e3 reads 10.27 V/us at ss_cold against 9.90 predicted, holding the row by 2.7 % (10.11 V/us at d6591e2) |
| B2 | wake-up with the sized bias-line capacitances | open: ota:spec:wake_up | not covered yet |
| B3 | OUT pulled to VDD in power-down, the row held at its whole at list | moffout pulls OUT to VDD and m7 blocks (rowgm/circuit.py); as L3 | as L3 |
| B4 | split branch with an nfet to VSS and a pfet to VDD | rowgm integrator sizes both reset switches from the tables' triode region by equations (1) and (3); the branch transient (`rowgm branch`, benches/integrator/branch.sp, tests/test_settling.py at tt) holds VX within 5 mV and the gain errors within 20 % of the predictions | nfet 7 x 1/0.15 um, pfet 36 x 1/0.35 um, 5.1 times the width; in the branch transient every VX is within 10 uV of its prediction and every gain error 0.08 to 0.20 % below it, at the four corners (`rowgm branch` at b09d667) |
| B5 | the sampling window and the switch resistance in R1 Cs | the gap and the edges are keys of the design request (window 151.76 ns); the residue counts the source resistance, R1 and the top-plate sampling switch; a window shorter than the gap stops rowgm integrator (tests/test_integrator.py); the branch transient runs the same window and holds the residue within 20 % of the prediction | residue 9.99e-5 at ss_cold by the model (bc5c55e); the transient's residue is 0.9 to 13 % above the predictions at the four corners, 2.09e-5 at ss_cold with ngspice's resistor, which lacks the body's tc (`rowgm branch` at b09d667); with the body at the model card's value the residue is 1.97 % above the model's 9.989e-5, at 1.019e-4 (`rowgm tempco` at 8148f6b), open: rowgm:tempco:branch_residue |

## Later review

These findings were made by reading the plan after the tables and the integrator study were built.

| finding | subject | covered by | result |
|---|---|---|---|
| S1 | the ac and wake benches stay open loop and a follower with max(2 pF, CL), and only the slew bench holds Cs, CI and the rest of Cp | benches/slew.sp and benches/ac.sp read Cs, CI, the rest of Cp, the applied load and the slew bench's own load from the point's load section through the parameter view; the wake bench is open under ota:spec:wake_up | the hand point's slew bench holds Cs 0.511 pF, CI 1.012 pF, 0.197 pF at INN and 1.517 pF on OUT; ss_cold reads 8.86 V/us on the extracted netlist (`signoff sim signoff/ota.toml slew` at 57292f1); the sized point's slew bench holds Cs 0.778 pF, CI 1.545 pF, 0.092 pF at INN and 1.251 pF on OUT (designs/ota/point.toml at bda04e3) |
| S2 | each matched pair enters the offset budget as sqrt(2) times its single device's sigma | amplifier.offset_terms and tests/test_sizing.py (hand calculation) | 1.40 mV for the sized point at tt (Amplifier sizing, Offset budget); 1.429 mV for the signed-off sized point of bda04e3, against a standard deviation of 1.65 mV over its 40 samples (1.438 and 1.62 mV at d6591e2) |
| S3 | slew and unity-gain frequency are one ratio through the pair's gm/ID | `rowgm size` sets Cc from the slew bench's model at every corner and reports the ratio at ss_cold (predictions.toml, ratio section) | 11 V/us needs 22.3 MHz at gm/ID 20.4 and eta 0.80; with the model's hot-ff bias mended no tail current holds 65 deg at ff_hot at that target, so the sizing keeps stability first at 8.25 V/us, and its point still read 59.36 deg at ff, 85 C, 1.14 V after extraction; a 3 kOhm source degeneration tried on an extracted netlist cost the falling edge 11 % through mtail's headroom (Amplifier sizing, Status); a slew-boost path is left; the sized point of bda04e3 takes 21.8 MHz at gm/ID 20.07 and eta 0.73 for its lowered target of 9.9 V/us and reads 10.27 V/us at ss_cold, so the slew row holds without the request's margin; since fbebe03 Cc is also bounded by the unity-gain row with its margin, and requests with the row at 18 and 20 MHz stop on the quiescent current and phase margin rows (Amplifier sizing, A request with other rows) |
| S4 | CI cleared by an nfet across it once PD falls, not preset at VDD/2 | open: rowgm:integrator:power_down_preset, whose reason states the plan's new way | not built yet |
| S5 | the resistor's stand-in runs on every change | `rowgm tempco`, run by `make test` after the sign-off, reruns the ac and slew benches at every point of their rows on the extracted netlist and the branch transient at every corner, each res_xhigh_po body lengthened by the model card's factor; tests/test_tempco.py holds the factor against a hand calculation at -40 and 85 C and refuses a netlist with no resistor, a garbled one, a missing values file and a miss that is not listed | every ac row holds, with the least phase margin at 68.0 deg (ff, 85 C, 1.14 V) and the least unity-gain frequency at 17.7 MHz (ss, 85 C, 1.14 V); the branch residue at ss_cold is 1.019e-4 against the bound of 1e-4, listed as rowgm:tempco:branch_residue (`rowgm tempco` at 8148f6b); the slew figure moves by under 0.01 V/us and misses at ss_cold as in the sign-off, listed as rowgm:tempco:slew_rate (53f7b09) |

## Second review

The second review's cases were found by reading the plan. Cases 1 to 3 concern the integrator, which is not built, so each stands as a pending row that states the rule the integrator must follow.

| case | subject | covered by | result |
|---|---|---|---|
| 1 | no common-mode control of the pseudo-differential integrator, so a common offset walks both outputs to a rail | the loop bench (`rowgm loop`) runs the integrator without it; open: rowgm:integrator:common_mode | seen: the top-plate switches' channel charge moves the output common mode by about 7 mV a clock at tt with an ideal amplifier, and the lower output reaches its rail within 64 clocks at tt, ss and ff (`rowgm loop --clocks 64` at 9ded243); common-mode feedback not built yet |
| 2 | power-down charges CI, so the integrator wakes with its outputs at VDD | open: rowgm:integrator:power_down_preset | not built yet |
| 3 | OUT at VDD in power-down drives the next stage's reset switch | open: rowgm:integrator:power_down_reset | not built yet |
| 4 | gain and stability never checked at hot ff | the rows gain_over_ranges, unity_gain_frequency_over_ranges and phase_margin_over_ranges of signoff/ota.toml hold the ac rows at -40 and 85 C, 1.14 and 1.26 V at every corner, on the extracted netlist | gain falls to 64.9 dB at ff, 85 C, 1.26 V (85.4 dB at the locked ff corner, 34de3f9); least unity-gain frequency 18.4 MHz and phase margin 70.6 deg over the 16 points (34de3f9) |

## First review of the first cut

| item | subject | covered by | result |
|---|---|---|---|
| 1 | tail, folding nodes and mirror sources float in power-down | pulls mofftail, mofffa, mofffb and moffpa to VDD and moffpb to VSS; tests/test_circuit.py holds the list of floating nets empty, shows that removing any pull leaves its node floating, and holds the power-down marks equal to the devices that stand off; the op bench at the power-down row's 16 points | no transient fallback at any op point, power-down current at most 0.348 uA (34de3f9) |
| 2 | mutants m1 at 128 fingers and moffout at 1 finger survive | open: rowgm:mutants:m1_128_fingers, rowgm:mutants:moffout_1_finger, each with the figures of its run | m1: every offset sample outside 5 mV (mean +38.8 mV, b19d466), but the row fails on the design too; moffout: the same rows fail as on the design and the rest pass (2dd3e59) |
| 3 | offset of 2.71 mV sigma with 2 of 40 outside 5 mV | the offset bench and the hand sum of three terms, as R1 | sigma 3.31 mV, 6 of 40 outside (34de3f9), on the first cut; 3.16 mV by hand; the sized point of bda04e3 has 0 of 40 outside (1.65 mV) |
| 4 | slew below Itail/Cc at ss_cold | the slew bench, as R2; the current budget at ss_cold in the first-cut document | 8.82 V/us at ss_cold (34de3f9); the off input device's gate takes 1.1 uA of the tail, sink and mirror errors 0.9 uA, in the first cut; the sized point of bda04e3 reads 10.27 V/us there |

## Third review

These findings were made by reading the plan after the post-layout gap was measured. T2 and T4 concern the sizing's second round and are not covered yet.

| finding | subject | covered by | result |
|---|---|---|---|
| T1 | the sizing reads a wiring table that the flow makes after it | designs/ota/wiring.toml, written by `rowgm wiring write` (`make wiring`) from the sign-off's extracted netlist and committed with its generator named in its first line; `rowgm size` reads each net's wiring a finger terminal from it (tests/test_sizing.py and tests/test_amplifier.py stop on a missing or garbled table and on a net it lacks); the test command runs `rowgm wiring check` after the sign-off, which fails when a total or a listed coupling moves by more than 5 % or 2 fF (tests/test_wiring.py) | every figure of the fresh extraction equals the committed table (`rowgm wiring check` on the tree of ea5abc3); the second pass: `rowgm differences` (`make differences`, outside CI) writes designs/ota/differences.toml from a signed-off point's extracted ac figures less the model's, with a pass count (`second_passes`, 3) and a stop once the point's sizes no longer move, and `rowgm size` carries it when the request names it; tests/test_differences.py holds the corner mapping, the differences above and below the model, a pass past the count, an unmoved point, a missing, garbled or short table and a round trip | the first pass, of the 1 um sized point of 036d433, put the extraction 1.2 to 11.0 degrees below the model's phase margin, and carried into the 1 um sizing it left no design within the quiescent current row (152.2 uA at tt at 17 uA of tail, `rowgm size` on the tree of 1ef1290 with the table named); the second pass, of the point of d6591e2, put it 4.52 degrees below at ff_hot, and the committed third pass, of the signed-off point of bda04e3, 4.49 degrees below; carried on copies, each lowered the slew target to 8.8 V/us, so the request does not name the table (Amplifier sizing, Second pass); the committed table is now that of the signed-off sized point's layout, written after passes in which the sizing was run on each drawn point's table until it drew the same point (Amplifier sizing, The sized point), and `rowgm wiring check` passes on the sign-offs of d6591e2 and bda04e3 |
| T2 | power-down leakage is not predicted for the devices that the search shortens | `rowgm size` predicts each standoff device's leakage at ff_hot from the tables at VGS = 0 and lengthens the leakiest role until the sum is under the power-down row less the current margin (predictions.toml, leakage section); tests/test_sizing.py: a device one finger past its share fails and one finger under holds, the leakiest corner chosen in both orders, the lengthening order and a fixed device that alone breaks the row | 0.337 uA predicted for the signed-off sized point of bda04e3 at ff_hot, 0.304 uA at most on its extraction (`signoff run signoff/ota.toml` on the tree of bda04e3), and 0.441 against 0.408 uA at d6591e2; 0.366 uA predicted against 0.341 uA on the schematic for the 1 um point of 1ef1290 (Amplifier sizing, Power-down leakage) |
| T3 | a finger width a role would break the mirror ratios | each diode with the transistors of its kind on its gate, and each matched pair, share one width (rowgm/circuit.py families; `rowgm views` refuses a family at two widths, tests/test_point.py and tests/test_circuit.py); the hand point was converted by `rowgm convert`, which solves every moved device's fingers from its new width's tables at the current and terminal voltages of the present schematic, the diode first, and then measures the new schematic (tests/test_convert.py) | every current within 2 % of the 1 um point's at tt; on the schematic every row that the 1 um point met is met, and slew reads 9.10 V/us at ss_cold against 8.95 V/us with 1 um fingers (`signoff sim signoff/ota.toml op ac slew --schematic` at ea5abc3 and, for 1 um, at 58dc3ea, whose point and netlister are those of 0f7b208); the layout document's Finger widths and Results sections give the figures |
| T4 | the search grid and the margin loop have no workable bound | the search is decomposed: the tail scan of at most 17 currents at each of at most six slew targets is the only grid judged on the full model, at most 102 designs a pass and five passes, and every loop inside a design has a count (rowgm/sizing.py; Amplifier sizing, Procedure); the sinks' and the mirror's gm/ID are searched over the request's ranges for their offset share at the least capacitance on their node within the pair's headroom at ss_cold, and a tail range past 120 designs a pass is refused (tests/test_sizing.py: a range of one value, a range that no grid point reaches, ties in both orders, the headroom just under and at its bound, the cap); the other roles' ranges are open under rowgm:sizing:size | `rowgm size` took 6 min 16 s on 8 cores with the ranges of bda04e3 and 4 min 1 s on 3 cores without them at d6591e2; `bash .ci/run` on a clean clone on 2 cores 13 min 34 s at d6591e2 (Amplifier sizing, Benchmark) |
| T5 | the offset row cannot see the arrangement, and the wide fingers' mismatch was unmeasured | the mismatch pairs are built at 1, 2 and 4 um and each width has its own second look (the nfet pair slope against the kit's figure and the pfet's device sigma against constant-current pairs, tests/test_passives.py; Amplifier tables, Mismatch, where the slopes of every width are tabled); the matched pairs are drawn as common-centroid blocks, the pair and the sinks stacked in mirrored pairs of single-device rows and the mirror in ABBA groups (Amplifier layout, Matched blocks), and `rowgm arrangement`, which the test command runs, fails a pair whose centroids lie more than 1 nm apart in either axis and reports the offset of a 1 mV per 100 um threshold gradient along x and along y at the input (tests/test_arrangement.py: a finger moved off the centroid in each axis, the tolerance, the sign, a hand figure and the inputs that can't be judged) | device slopes at 2 and 4 um within 0.2 % (nfet) and 1.8 % (pfet) of the 1 um figures (the passives table of `rowgm tables` at 3f74380, Amplifier tables, Mismatch), and their second looks within their bounds (`pytest -s` of tests/test_tables.py and tests/test_passives.py at 3f74380); every pair's centroids 0 nm apart in both axes and no gradient offset (`rowgm arrangement` on the trees of 54e0030, with ABBA blocks, and 036d433, with the pair and the sinks stacked), against 65.37, 170.67 and 512.00 nm in x on the one-column layout (c115c25); the offset samples on the new layout are 3 of 40 outside 5 mV (standard deviation 2.68 mV, `signoff run signoff/ota.toml` on the tree of 036d433; 1 of 40 and 2.53 mV at 54e0030); the signed-off sized point of bda04e3 (pair 80 x 4 um, sinks 48 in two quads, mirror 28) has every centroid 0 nm apart (`rowgm arrangement`) and 0 of 40 samples outside, so ota:spec:offset is dropped |
| branch leakage | the off reset pfet leaked through 2 R1 | a held pfet pair and the leakage in `rowgm integrator`; the sampled residue in `rowgm tempco` at seven corners | 8.9e-5 or less at six (78f39cd); 2.82e-4 at ff, 85 C, 1.14 V, listed |
| INN loop | margin through INN with Rz's tc | the ac bench's INN drive; `rowgm tempco` at the ss_hot_low crossing; zero_ratio 0.85, margin_deg 10 | 63.41 deg at ff, 85 C, 1.14 V, 61.72 at ss_hot_low (d39e1de) |
| ss_cold offset | systematic +1.47 mV at ss_cold | offset rows at ss, ss_cold and ff; the model's systematic offset at every corner | 4 of 40 outside at ss_cold (376ee68); three mends missed slew, wiring, area or phase margin; open: ota:spec:offset_over_corners |

## Third mutation draw

Four mutants of the design point at 0f7b208 were drawn by the design review with seed 20261224, each on its own copy of the project, followed by `make accept` and `signoff run signoff/ota.toml`. These runs were made for the review and were not repeated for this table.

| mutant | change | result | row |
|---|---|---|---|
| m5a | L = 0.5 um, from 1 um | refused by `rowgm views`: a matched pair that differs in length | none needed |
| m5a and m5b | L = 0.5 um, from 1 um | caught: power-down current 1.22 uA at ff, 85 C, 1.26 V, and offset worst -10.4 mV | none needed |
| mofffa | L = 0.5 um, from 1 um | survived with SIGNOFF OPEN, slew 8.788 V/us at ss_cold and 5 of 40 offset samples outside 5 mV | rowgm:mutants:mofffa_half_length |
| moffpb | L = 0.5 um, from 1 um | survived with SIGNOFF OPEN and the design's figures | rowgm:mutants:moffpb_half_length |

## Second mutation draw

Three devices of the design point at 10ae41e were drawn with seed 20261223. Each was changed on its own copy of the project, followed by `make accept` and `signoff run signoff/ota.toml`. These runs were made for the review and were not repeated for this table.

| mutant | change | result | row |
|---|---|---|---|
| mtail | 24 fingers, from 48 | caught, SIGNOFF FAIL: unity-gain frequency 9.48 MHz at ss_cold, slew 4.33 V/us | none needed |
| m3b | 60 fingers, from 120 | caught, SIGNOFF FAIL: gain 53.4 dB and unity-gain frequency 6.96 MHz at ff, 85 C, 1.26 V, and every offset sample outside 5 mV | none needed |
| mofftail | L = 0.5 um, from 1 um | survived with SIGNOFF OPEN and the design's figures (power-down current 0.34799 uA at ff, 85 C, 1.26 V, as the design; phase margin 72.10 against 72.09 deg at ff). mofftail conducts in power-down and is off in operation, so only the wake bench can tell it apart | rowgm:mutants:mofftail_half_length |
