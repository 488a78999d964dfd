# Amplifier sizing

`rowgm size` sizes the folded-cascode amplifier of rowgm/circuit.py from the gm/ID tables, the passives table and the integrator's study, and writes build/views/ota/point.toml and predictions.toml. `make accept` copies both into designs/ota/sized/, where the sign-off's rebuilt check holds them equal to a fresh run. The signed-off point (designs/ota/point.toml) is still the hand-sized first cut, because the sized point misses the phase margin after extraction (see Status).

## Model

Every figure comes from table lookups at each corner's own transistor tables (tt, ss, ss_cold, ff and the extra table corner ff_hot at 85 C and 1.26 V), with that corner's MIM and res_xhigh_po values from the passives table.

| part | how it is computed |
|---|---|
| bias | the currents that the mirrors set, solved in 25 fixed passes: the bench's pfet feed into IBIAS, the drop of msw, each copy at its own VDS, the pair balanced and the output at VDD/2 (ac) or at VICM (follower) |
| small signal | gm, gmb, gds and the terminal capacitances of each finger at its bias, times its fingers; each net adds 0.8 fF of wiring for every finger terminal on it |
| response | the first cut's model (folding share, DC gain, second pole, zero, pole of Rz, mirror pole and zero, folding pole); the unity-gain frequency is the crossing of the full model, found by bisection |
| slew | the slew bench itself: on the falling edge the tail less the sinks' difference reaches Cc while the off m2's gate draws CI/Ctotal of the output's slope; on the rising edge the lower of the tail into Cc and m8's current left after the tail for the load and CI; either edge at most 0.35 V times 2 pi beta fu |
| offset | three matched pairs, each sqrt(2) times one device's sigma from the passives table at its own gm/ID, the sinks and the mirror referred through their gm over gm1 |

The wiring figure was read from the extracted netlist of the first sized point, where the folding nodes carried 0.81 to 0.82 fF a finger, oa 0.64 and ob 0.53 (`signoff run signoff/ota.toml` at cf78d92). The resistor is taken both at the model card's value, which the design must meet, and at ngspice's, which lacks the body's temperature coefficient; predictions.toml gives the second under `corner` and the first under `model`.

## Procedure

| step | sets | from |
|---|---|---|
| load | Cs, CI, Cp and the applied load | the integrator's study at the pass's VICM, with the amplifier's input from the previous pass (the request's 0.57 pF in the first) |
| offset | pair fingers, the sinks' and the mirror's lengths | the request's shares of a 1.5 mV sigma at tt, the shortest length of each role that meets its share |
| bias diodes | the lengths of mcnd and mcpd | the most headroom of the devices that they bias at every corner |
| sinks over tail | the sinks' fingers | each sink at least 1.02 times the tail at every signed corner |
| compensation | Cc, then Rz | the largest Cc whose slew figure meets 11 V/us at every corner, Rz for the zero at the single-pole crossing at tt |
| second stage | m8 and m7 | the fewest m8 fingers that hold 65 degrees at every corner with both resistor values and the rising edge |
| lengths | cascodes, then the driver | longer until the gain holds 66 dB at every corner, hot ff among them |
| tail | the tail current | the least whole uA, scanned upwards, whose design meets every row with margin; the quiescent current is judged at it |
| VICM | the input common mode | the sweep below, keeping the value that meets every row with the least top-plate switch charge |

The integrator's study and the sizing run in turn until Cp moves by less than 2 % and VICM stays, at most five passes. When no tail current holds the phase margin at the slew target, the target is lowered in steps and the report says that the slew row is not held.

## The sized point

`rowgm size` at 93a2255 settled in two passes at VICM 0.40 V with a tail of 24 uA. The pair has 317 fingers of 1 x 0.75 um a side, the sinks 95 fingers at L = 4 um, the mirror 129 fingers at L = 1.5 um, m8 187 fingers and m7 34. Cc is 23.715 um square and Rz 3.87 um. The load from the study at ss is Cs 0.836 pF, CI 1.661 pF and Cp 0.714 pF, of which the amplifier's input is 0.577 pF.

| VICM (V) | tail headroom at ss_cold (V) | top-plate fingers | switch charge (fC) | beta | meets |
|---|---|---|---|---|---|
| 0.35 | 0.151 | 21 | 2.60 | 0.500 | no |
| 0.40 | 0.105 | 30 | 8.67 | 0.500 | yes |
| 0.45 | 0.059 | 120 | 25.69 | 0.500 | no |
| 0.50 | 0.015 | none | | | no |
| 0.55 | -0.024 | none | | | no |

At 0.50 V and above no top-plate switch conducts at ss_cold. The other values miss rows of the design that the pass made at 0.40 V.

## Slew, unity-gain frequency and current

Slew and unity-gain frequency are one ratio through the pair's gm/ID (S3). At ss_cold the pair runs at gm/ID 20.0 and 79 % of the tail reaches Cc, so 11 V/us needs 22.1 MHz, above the row's 13 MHz with margin. The model crosses at 24.3 MHz there with ngspice's resistor. More tail current only scales Cc, so the ratio stays. The tail's own scan at 93a2255 found 24 uA to be the least that meets every row with margin, at a quiescent current of 144.2 uA at ff. The next currents up missed the phase margin with 400 m8 fingers (26 uA) or lost the mirror's gm at ss_cold (28 uA).

## Offset budget at tt

| term | devices | area a side (um2) | gm/ID | one device (mV) | pair (mV) | gm over gm1 | at the input (mV) |
|---|---|---|---|---|---|---|---|
| pair | m1, m2, 317 x 1/0.75 | 237.8 | 17.63 | 0.627 | 0.886 | 1 | 0.886 |
| sinks | m3a, m3b, 95 x 1/4 | 380.0 | 16.25 | 0.271 | 0.384 | 1.928 | 0.740 |
| mirror | m5a, m5b, 129 x 1/1.5 | 193.5 | 14.20 | 0.679 | 0.960 | 0.879 | 0.845 |
| total | | | | | | | 1.430 |

One device's sigma is the threshold slope (10.572 mV um for the pfet, 5.297 for the nfet) times the share of a threshold step that reaches VGS at that gm/ID (0.914, 0.998 and 0.894), over the square root of the area. tests/test_sizing.py holds the three terms against this formula.

## Status

The sized point was signed off at 93a2255 (`signoff run signoff/ota.toml`): drc, lvs and pex passed, the slew row held (10.47 V/us at ss_cold), all 40 offset samples were within 5 mV, and the quiescent current read 144.1 uA at ff against 144.2 uA predicted. The phase margin missed: 60.2, 63.5, 73.2 and 56.2 degrees at tt, ss, ss_cold and ff, and 50.1 degrees at ff, 85 C, 1.14 V, where the model gave 70.2 and 65.1 degrees at tt and ff. Three attempts are recorded under rowgm:sizing:size: the pair at 0.35 um (cf78d92, 43.3 degrees at ff), the pair at 0.75 um with the roles moved for the mirror and folding poles (93a2255), and copies of it with Rz from 2.0 to 8.0 um and the mirror at 11 and 40 fingers (best 57.7 degrees at ff with Rz at 5.0 um). The phase margin row cannot stand in the pending list, so the hand-sized point stays signed off, and its slew and offset rows stay open. Holding both needs the first stage's source degeneration or a slew-boost path.

## Benchmark

`rowgm size` took 2 min 50 s of wall time on this machine (8 cores, one of them used by the sizing, with no other job running) on the request of 57292f1, and its point equals that of 93a2255. From the request to signed-off views, the whole `bash .ci/run` on a clean clone at 57292f1 (install, `rowgm tables`, `rowgm views`, `rowgm integrator`, `rowgm size`, pytest, `signoff run signoff/ota.toml`, `rowgm resistors` and `rowgm tempco`) took about 12 minutes on the same 8 cores.
