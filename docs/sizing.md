# Amplifier sizing

`rowgm size` sizes the folded-cascode amplifier of rowgm/circuit.py from the gm/ID tables, the passives table and the integrator's study, and writes build/views/ota/point.toml and predictions.toml. `make accept` copies both into designs/ota/sized/, where the sign-off's rebuilt check holds them equal to a fresh run. The signed-off point (designs/ota/point.toml) is still the hand-sized first cut, because no point that the sizing draws holds both the slew row and the phase margin after extraction (see Status).

## Model

Every figure comes from table lookups at each corner's own transistor tables (tt, ss, ss_cold, ff and the extra table corner ff_hot at 85 C and 1.26 V), with that corner's MIM and res_xhigh_po values from the passives table. Each corner at an end of the supply range is also taken at the other end on the same tables (ss and ss_cold at 1.26 V, ff and ff_hot at 1.14 V, named ss_1.26v and so on), because the sign-off's over_ranges rows hold the ac rows at both supplies at every process; like ff_hot, these corners are judged by their ac rows only.

| part | how it is computed |
|---|---|
| bias | the currents that the mirrors set, solved in 25 fixed passes: the bench's pfet feed into IBIAS, the drop of msw, each copy at its own VDS, the pair balanced and the output at VDD/2 (ac) or at VICM (follower); the mirror's input side (oa and pa) by bisection on pa in each pass, because at hot ff m6a runs in triode and a plain update swung between the rails |
| small signal | gm, gmb, gds and the terminal capacitances of each finger at its bias, times its fingers; each net adds its own wiring for every finger terminal on it, from the committed wiring table |
| response | the first cut's model (folding share, DC gain, second pole, zero, pole of Rz, mirror pole and zero, folding pole); the unity-gain frequency is the crossing of the full model, found by bisection |
| slew | the slew bench itself: on the falling edge the tail less the sinks' difference reaches Cc while the off m2's gate draws CI/Ctotal of the output's slope; on the rising edge the lower of the tail into Cc and m8's current left after the tail for the load and CI; either edge at most 0.35 V times 2 pi beta fu |
| offset | three matched pairs, each sqrt(2) times one device's sigma from the passives table at its own gm/ID, the sinks and the mirror referred through their gm over gm1 |

The wiring comes from the table that the request's `wiring` key names (designs/ota/wiring.toml, read from the project's root), which gives each net's wiring capacitance over its finger terminals (Amplifier layout, Wiring table). The model takes it on fb, oa, ob and OUT, the nodes of the folding pole, the mirror pole and the two poles of the second stage, so a table that lacks one of them, or a missing or garbled table, stops `rowgm size` with the net or the file, and nothing is written. The committed table, written by `make wiring` from the sign-off's extracted netlist on the tree of 036d433 (the hand-sized point drawn by signal flow), gives 0.159 fF a terminal on fb, 0.407 on oa, 0.376 on ob and 0.432 on OUT; the table of the one-column layout at ea5abc3 gave 0.540, 0.907, 0.799 and 1.167 fF, and one figure of 0.8 fF had served every net before that. OUT's figure fell most because the compensation capacitor's met4 plate was made a strip, so the extraction no longer counts the plate over the bottom plate as wiring (Amplifier layout, Resistor and capacitor). The table is of 2 um fingers on fb, OUT and ob's m7, while the sizing draws 1 um fingers, so each figure a terminal holds more rail than a 1 um finger brings; the sizing's second round is to choose the widths. Each coupling is part of its net's total as though it went to ground, so the feedforward from INP to fb and the coupling of fa to fb are in the table but not yet terms of the model.

The resistor is taken both at the model card's value, which the design must meet, and at ngspice's, which lacks the body's temperature coefficient; predictions.toml gives the second under `corner` and the first under `model`.

## Procedure

| step | sets | from |
|---|---|---|
| load | Cs, CI, Cp and the applied load | the integrator's study at the pass's VICM, with the amplifier's input from the previous pass (the request's 0.57 pF in the first) |
| offset | pair fingers, the sinks' and the mirror's lengths | the request's shares of a 1.5 mV sigma at tt, the shortest length of each role that meets its share |
| bias diodes | the lengths of mcnd and mcpd | the most headroom of the devices that they bias at every corner of the specification; at hot ff m6a runs in triode at every length of mcpd, so that corner would pull vcp up until m5a starves at ss_cold |
| sinks over tail | the sinks' fingers | each sink at least 1.02 times the tail at every signed corner |
| compensation | Cc, then Rz | the largest Cc whose slew figure meets 11 V/us at every corner, Rz for the zero at the single-pole crossing at tt |
| second stage | m8 and m7 | the fewest m8 fingers that hold 65 degrees at every corner with both resistor values and the rising edge |
| lengths | cascodes, then the driver | longer until the gain holds 66 dB at every corner, hot ff among them |
| tail | the tail current | the least whole uA, scanned upwards, whose design meets every row with margin; the quiescent current is judged at it |
| VICM | the input common mode | the sweep below, keeping the value that meets every row with the least top-plate switch charge |

The integrator's study and the sizing run in turn until Cp moves by less than 2 % and VICM stays, at most five passes. When no tail current holds the phase margin at the slew target, the target is lowered in steps and the report says that the slew row is not held.

## The sized point

The figures of this section are from `rowgm size --request designs/ota.toml` on the tree of 036d433; the point equals designs/ota/sized/point.toml. No tail current from 10 to 40 uA held 65 degrees at every corner at the slew row's target of 11 V/us, so the sizing kept the amplifier stable first and lowered the target in steps, to 9.35 V/us in every pass (9.9 V/us with the table of 54e0030 and 8.25 V/us with that of ea5abc3). The first pass took a tail of 15 uA at VICM 0.40 V, and the second and third 14 uA, where the sweep moved VICM to 0.35 V. It settled in three passes. The pair has 319 fingers of 1 x 0.75 um a side, the sinks 83 fingers at L = 6 um, the mirror 92 fingers at L = 2 um, m8 175 fingers and m7 33. Cc is 18.955 um square and Rz 6.04 um (tail 16 uA, sinks 95, mirror 105, m8 198, m7 37, Cc 20.055 um and Rz 5.295 um at 54e0030). The load from the study at ss is Cs 0.762 pF, CI 1.513 pF and Cp 0.651 pF, of which the amplifier's input is 0.559 pF. Before the wiring was read per net (b722f85, one figure of 0.8 fF), the point had a tail of 18 uA, 108 sink fingers at 6 um, 99 mirror fingers at 1.5 um, m8 187 and m7 35 fingers, Cc 24.435 um and Rz 4.8 um.

| VICM (V) | tail headroom at ss_cold (V) | top-plate fingers | switch charge (fC) | beta | meets |
|---|---|---|---|---|---|
| 0.35 | 0.176 | 21 | 2.60 | 0.500 | yes |
| 0.40 | 0.128 | 29 | 8.38 | 0.500 | no |
| 0.45 | 0.082 | 118 | 25.26 | 0.500 | no |
| 0.50 | 0.037 | none | | | no |
| 0.55 | -0.005 | none | | | no |

At 0.50 V and above no top-plate switch conducts at ss_cold. The other values miss rows of the design that the last pass made at 0.35 V.

## Slew, unity-gain frequency and current

Slew and unity-gain frequency are one ratio through the pair's gm/ID (S3). At ss_cold the pair runs at gm/ID 20.75 and 72 % of the tail reaches Cc, so the lowered target of 9.35 V/us needs 21.6 MHz, above the row's 13 MHz with margin. The model crosses at 24.0 MHz there with the model card's resistor. More tail current only scales Cc, so the ratio stays; what the full target lacks is phase margin at hot ff, where the second stage's pole falls with gm7. With the model's hot-ff bias mended, holding 65 degrees at ff_hot at 11 V/us took 350 m8 fingers and a quiescent current of 220.9 uA at tt in a trial of the sizing's design steps at a tail of 28 uA with the mirror at gm/ID 12 (Search.design on a copy of the request, with the model of b722f85), against the row's 150 uA. The sized point draws 122.2 uA at ff by the model.

## Offset budget at tt

| term | devices | area a side (um2) | at the input (mV) |
|---|---|---|---|
| pair | m1, m2, 319 x 1/0.75 | 239.2 | 0.887 |
| sinks | m3a, m3b, 83 x 1/6 | 498.0 | 0.616 |
| mirror | m5a, m5b, 92 x 1/2 | 184.0 | 0.831 |
| total | | | 1.363 |

The terms are the predictions' at tt (designs/ota/sized/predictions.toml of 036d433). One device's sigma is the threshold slope (10.572 mV um for the pfet, 5.297 for the nfet) times the share of a threshold step that reaches VGS at the device's gm/ID, over the square root of the area; a pair enters as sqrt(2) times one device, and the sinks and the mirror through their gm over gm1. tests/test_sizing.py holds the three terms against this formula. At 54e0030 the sinks had 95 and the mirror 105 fingers, and the terms were 0.886, 0.577 and 0.776 mV (1.312 mV).

## Status

No sized point holds both the slew row and the phase margin after extraction, so the hand-sized point stays signed off and its slew and offset rows stay open. The point now in designs/ota/sized/, drawn with each net's wiring from the table of the layout by signal flow (036d433), was drawn by that layout and extracted on a copy: it read 12.39 V/us at ss_cold, holding the slew row, and 56.99 degrees at ff, 85 C, 1.14 V, missing the phase margin row, against 9.35 V/us and 65.06 degrees at ff_hot_1.14v (67.65 with ngspice's resistor) by the model, with all 40 offset samples within 5 mV, and the extraction took 8.9 to 11.2 degrees of its phase margin (Amplifier layout, The sized point). The slew bench reads more than the model on this extraction because the model takes the sized Cc, while at 54e0030 the extraction's Cc carried the false 52.5 fF of its plates and read 7.42 V/us against 9.90. Its model figures are those of The sized point. The pending row rowgm:sizing:size keeps every attempt; those after 93a2255:

- The layout (04bbfc1). ngspice runs of the ac bench on edited copies of the extracted netlist of the point of 93a2255 showed that the wiring from INP to fb, 118 fF, took 9.8 degrees at ff, as a feedforward of the opposite sign to m1's current, and the rest of fb's wiring 2 to 4 degrees more. With the inputs' rails beside the other device's drain and a free slot outside the folding nodes' rails (Amplifier layout, Rows), the same point read 64.2 degrees at ff and 57.0 degrees at ff, 85 C, 1.14 V, against 56.2 and 50.1 before; slew 10.23 V/us at ss_cold, all 40 offset samples within 5 mV (worst -3.27 mV) and 144.1 uA at ff (`signoff run signoff/ota.toml` on a copy of 54d59a8 with the layout of 04bbfc1 and that point in designs/ota/point.toml).
- The model. At hot ff its bias had swung between the rails (m5a at 0.15 uA, m6a at 130 uA), so ff_hot read 84.6 degrees. Solved by bisection on pa, ff_hot reads 61.7 degrees for that point with ngspice's resistor, against 57.2 on the extracted netlist at ff, 85 C, 1.26 V. With it, and with the supply ends as corners, no tail current holds 65 degrees at ff_hot at 11 V/us, and the sizing keeps stability first (The sized point). That point read 59.36 degrees at ff, 85 C, 1.14 V and 7.46 V/us at ss_cold on the extracted netlist, against 65.0 degrees and 8.25 V/us by the model (`signoff run signoff/ota.toml` on a copy of the tree of b722f85, with that point in designs/ota/point.toml); its bounding box is 81255 um2, the sinks and the bias diodes at 6 um.
- Rz. Chosen by a scan for the most model margin at the worst corner (a trial on a copy of 04bbfc1 with the mended model and the scan, which was not kept), Rz went to 5.51 um; the extracted netlist read 58.5 degrees at ss, -40 C, 1.26 V, where the zero fell below the crossing and the model read 72.3 degrees, and the slew figure fell to 9.60 V/us, because the bench's midpoint then lands in the dip that follows Rz's step. On the extracted netlist of the first item's point, Rz at 5.0 um gave 67.6 degrees at ff and 62.9 at ff, 85 C, 1.14 V, and 6.0 um gave 63.7 and 65.7 (ngspice runs of the ac bench on edited copies); with the body's tc put back (lengths times 1.18 at -40 C and 0.85 at 85 C), interpolating between those runs, no length holds both corners by more than about 2 degrees.
- Source degeneration. An ideal resistor in each input's source, in edited copies of the extracted netlists of the first item's point, raised the margin at ff, 85 C, 1.14 V from 57.0 to 60.8 and 64.6 degrees with 1.5 and 3 kOhm, but the falling edge at ss_cold fell from 10.24 to 9.83 and 9.08 V/us, because on that edge the whole tail runs through one resistor and mtail, with 0.105 V of headroom at ss_cold, loses its current. Degeneration also refers the sinks' and the mirror's offset through a lower Gm, so their areas would grow by (1 + gm1 Rs) squared.
- The margin. Raising the request's margin_deg from 5 to 8 or 10 degrees, to cover the model's optimism at hot ff, on copies of b722f85: no slew target down to 7.7 V/us then holds within the quiescent current row; the least tail current that holds the other rows, 19 uA, draws 156.3 and 159.4 uA at tt by the model, against the 145.5 uA that the request's current margin allows.

What is left is the ratio of S3 at 1.14 V: a slew-boost path that adds current only while the pair is steered, or a second stage whose current is not bound by the quiescent current row at hot ff. Neither is drawn yet.

## Benchmark

`rowgm size` took 6 min 17 s of wall time on this machine (8 cores, while a sign-off run ran beside it for a minute) on the tree of 036d433, and its point equals designs/ota/sized/point.toml; on the tree of 54e0030 it took 6 min 45 s and on that of ea5abc3 10 min 53 s; on the request of b722f85 it took 8 min 31 s. It runs three passes, and in each the tail scan is repeated for every slew target that it tries; on the request of 57292f1, with one target and two passes, it took 2 min 50 s. From the request to signed-off views, the whole `bash .ci/run` on a clean clone at 57292f1 (install, `rowgm tables`, `rowgm views`, `rowgm integrator`, `rowgm size`, pytest, `signoff run signoff/ota.toml`, `rowgm resistors` and `rowgm tempco`) took about 12 minutes on the same 8 cores. With the tables at three widths and the wiring check, `bash .ci/run` on a clean clone at ea5abc3, with an empty HOME, env -i and taskset on 2 cores, passed in 20 min 10 s.
