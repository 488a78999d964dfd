# Review table

Each finding of the design review has a row here, with the test or run that covers it and its result, or the open row of signoff/pending that stands for it. Results of sign-off runs are from `bash .ci/run` on a clean clone at the commit named in the result.

## Design review

| finding | subject | covered by | result |
|---|---|---|---|
| R1 | offset sets the pair, sink and mirror areas | open: ota:spec:offset, rowgm:sizing:offset_budget (issue 5 sizes for it, issue 6 writes the offset bench) | not covered yet |
| R2 | slew read at the midpoint of a 0.7 V step | open: ota:spec:slew_rate (issue 6) | not covered yet |
| R3 | views built under build/, accepted into designs/, rebuilt pairs, schematic runs | the [[rebuilt]] pair of ota.spice in signoff/ota.toml; the point and predictions pairs and the schematic runs are open under rowgm:sizing:size and rowgm:check:prediction (issue 5) | netlist pair passes |
| R4 | one kit instance a finger, nf = 1, no m | tests/test_netlist.py (test_one_instance_a_finger, test_no_multiplier, test_finger_count_follows_the_point); LVS of the layout, one gate a finger | tests pass; LVS matches 1184 devices (358e2ce) |
| R5 | each corner's MIM and xhigh_po values in the predictions | open: rowgm:tables:passives (issue 3), rowgm:sizing:size (issue 5) | not covered yet |
| L1 | slew bench times settling | as R2 | not covered yet |
| L2 | VICM at 0.45 V and the ss_cold corner in CI | vicm in designs/ota/point.toml, written to the benches' parameter file; ss_cold in the locked corners, run by every `signoff run`; the pair at L = 0.35 um in its own well tied to tail (tests/test_layout_ota.py, test_pair_in_its_own_well) | at ss_cold on the extracted netlist: 79.7 dB, 18.6 MHz, 87.2 deg (358e2ce) |
| L3 | power-down leakage of devices off across a supply path | the devices that block a supply path in power-down keep L of 0.5 um or more (tests/test_point.py, test_power_down_length_just_under); the power-down row at -40 and 85 C, 1.14 and 1.26 V at every corner | at most 0.306 uA over 16 points, at ff, 85 C, 1.26 V (358e2ce) |
| L4 | split branch against common-mode charge | open: rowgm:integrator:branch (issue 4) | not covered yet |
| L5 | R1 sized in the cold | open: rowgm:integrator:branch (issue 4) | not covered yet |
| B1 | slew figure against the current budget | as R2 | not covered yet |
| B2 | wake-up with the sized bias-line capacitances | open: ota:spec:wake_up (issue 6) | not covered yet |
| B3 | OUT pulled to VDD in power-down, the row held at its whole at list | moffout pulls OUT to VDD and m7 blocks (rowgm/circuit.py); as L3 | as L3 |
| B4 | split branch with an nfet to VSS and a pfet to VDD | open: rowgm:integrator:branch (issue 4) | not covered yet |
| B5 | the sampling window and the switch resistance in R1 Cs | open: rowgm:integrator:branch (issue 4) | not covered yet |

## Second review

The second review's cases were found by reading the plan. Cases 1 to 3 concern the integrator, which is not built, so each stands as a pending row that states the rule the integrator must follow.

| case | subject | covered by | result |
|---|---|---|---|
| 1 | no common-mode control of the pseudo-differential integrator, so a common offset walks both outputs to a rail | open: rowgm:integrator:common_mode | not built yet |
| 2 | power-down charges CI, so the integrator wakes with its outputs at VDD | open: rowgm:integrator:power_down_preset | not built yet |
| 3 | OUT at VDD in power-down drives the next stage's reset switch | open: rowgm:integrator:power_down_reset | not built yet |
| 4 | gain and stability never checked at hot ff | the rows gain_over_ranges, unity_gain_frequency_over_ranges and phase_margin_over_ranges of signoff/ota.toml hold the ac rows at -40 and 85 C, 1.14 and 1.26 V at every corner, on the extracted netlist | gain falls to 64.9 dB at ff, 85 C, 1.26 V (85.4 dB at the locked ff corner); least unity-gain frequency 18.5 MHz and phase margin 71.1 deg over the 16 points (358e2ce) |
