# Review table

Each finding of the design review has a row here, with the test or run that covers it and its result, or the open row of signoff/pending that stands for it.

| finding | subject | covered by | result |
|---|---|---|---|
| R1 | offset sets the pair, sink and mirror areas | open: ota:spec:offset, rowgm:sizing:offset_budget (sizing and offset bench issues) | not covered yet |
| R2 | slew read at the midpoint of a 0.7 V step | open: ota:spec:slew_rate (benches issue) | not covered yet |
| R3 | views built under build/, accepted into designs/, rebuilt pairs, schematic runs | the [[rebuilt]] pair of ota.spice in signoff/ota.toml; the point and predictions pairs and the schematic runs are open under rowgm:sizing:size and rowgm:check:prediction | netlist pair only |
| R4 | one kit instance a finger, nf = 1, no m | tests/test_netlist.py (test_one_instance_a_finger, test_no_multiplier, test_finger_count_follows_the_point) | passes |
| R5 | each corner's MIM and xhigh_po values in the predictions | open: rowgm:tables:passives, rowgm:sizing:size | not covered yet |
| L1 | slew bench times settling | as R2 | not covered yet |
| L2 | VICM at 0.45 V and the ss_cold corner in CI | vicm in designs/ota/point.toml, written to the benches' parameter file; ss_cold in the locked corners, run by every `signoff run` | see the sign-off run |
| L3 | power-down leakage of devices off across a supply path | PD pulls OUT to VDD (moffout) and the flagged devices keep L of 0.5 um or more (tests/test_point.py, test_power_down_length_just_under); the power-down row at -40 and 85 C, 1.14 and 1.26 V at every corner | see the sign-off run |
| L4 | split branch against common-mode charge | open: rowgm:integrator:branch | not covered yet |
| L5 | R1 sized in the cold | open: rowgm:integrator:branch | not covered yet |
| B1 | slew figure against the current budget | as R2 | not covered yet |
| B2 | wake-up with the sized bias-line capacitances | open: ota:spec:wake_up | not covered yet |
| B3 | OUT pulled to VDD in power-down, the row held at its whole at list | as L3 | see the sign-off run |
| B4 | split branch with an nfet to VSS and a pfet to VDD | open: rowgm:integrator:branch | not covered yet |
| B5 | the sampling window and the switch resistance in R1 Cs | open: rowgm:integrator:branch | not covered yet |
