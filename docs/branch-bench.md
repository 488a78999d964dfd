# Branch transient

The split switched-RC input branch of the first integrator (Section IV-A of "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators") is simulated at transistor level at tt, ss, ss_cold and ff, and its figures are compared with the predictions that `rowgm integrator` makes from equations (1) to (4) of Section II. The testbench is benches/integrator/branch.sp, and `rowgm branch` (or `make branch`) runs it and measures it.

## Testbench

The cell under test is `src_branch`, one pseudo-differential half's input branch, as the integrator step writes it. Three copies of it run side by side in one transient, one at each DC input. Every element outside the branch is ideal.

| element | value |
|---|---|
| input | vdd/2 + full_scale/4 (high), vdd/2 - full_scale/4 (low) and vdd/2 (middle), each through its own source_ohm |
| VG, the amplifier's virtual ground | an ideal source at vicm |
| VCM, the top plate's phase 1 level | an ideal source at vicm |
| PH1 | pulse(0 vdd 0 edge edge window period) for two clocks, then held high |
| PH2 | PH1's pulse delayed by period/2, two clocks, then low |
| PH2B | the complement of PH2 |
| supply | vdd of the corner |

The timing (period, edge, window, source_ohm) and the capacitor ratio come from the integrator's branch.params.spice, and vicm from the amplifier's ota.params.spice. `rowgm branch` prepends the corner's model header and sets `clocks = 2`, `hold_windows = 4` and `max_step = 200 ps`. The last phase 1 starts at two periods and is held on for four windows past its normal end, so that the same phase gives both the charge at the end of the window and the settled charge.

The run writes branch.raw with the clocks, the drive and input nodes, and the `xn`, `xp` and `top` nodes of each copy. All measurement is done in rowgm/settling.py on that file.

## Figures

| figure | reading |
|---|---|
| vx_n_high, vx_n_low, vx_p_high, vx_p_low | v(xn) and v(xp) at the last sample at or before the instant where the second PH2 starts to fall (1.5 periods + edge + window) |
| r_half_ohm | (2 v(in) - v(xn) - v(xp)) over the current in source_ohm, at the high input and the same instant |
| ron_n_ohm | r_half_ohm v(xn) / (v(in) - v(xn)) at the high input |
| ron_p_ohm | r_half_ohm (vdd - v(xp)) / (v(xp) - v(in)) at the low input |
| gain_error_n | (cs_pf/ci_pf) vx_n_high / vin_high |
| gain_error_p | (cs_pf/ci_pf) (vdd - vx_p_low) / (vdd - vin_low) |
| gain_error_difference | (cs_pf/ci_pf) abs(vx_n_middle - (vdd - vx_p_middle)) / (vdd/2) |
| residue | abs(Q_final - Q(end)) / abs(Q_final - Q(start)) of the held phase 1, the greater of the high and low inputs |
| tau_ns | the log slope of Q_final - Q over the middle third of the window, the greater of the two inputs |

Q is v(xn) + v(xp) - 2 v(top), which is proportional to the charge on the two sampling capacitors. Q(start) is read where PH1 starts to rise, Q(end) where the window ends (one edge and one window later) and Q_final at the last sample of the run. The middle input is not used for the residue, because its charge step is close to zero by design of the split branch.

The residue and the gain errors are compared with the predictions within 20 % of the predicted value, and each VX within 5 mV. vdd and both inputs must equal the predictions' within 1 uV, which catches a prediction made at another supply or full scale. The resistor, switch resistances, time constant and gain error difference are shown for diagnosis and carry no limit. cs_pf and ron_sample_ohm are inputs of the prediction that the transient does not give back, and the table says so.

A measurement that cannot be made stops `rowgm branch` with a message naming the corner, the raw file and the cause. These cases are:

- a failed ngspice run, a missing or garbled raw file, or a missing vector,
- clocks that are not at their expected level at the measured instants,
- a charge step under 1 mV in phase 1, or less than 5 nV of charge still missing at the end of the window,
- a held phase 1 that still moves by more than 1 % of the missing charge over its last window (`--hold-windows N` lengthens it),
- a corner without a prediction, or a prediction that is missing or is not a number.

## Accuracy

The residue at tt is near 1e-6 of the charge step, so the deck sets reltol = 1e-6, vntol = 1e-9 V and abstol = 1e-14 A, and the maximum step is 200 ps, about a sixtieth of the time constant. `rowgm branch --tighter` runs the same bench with every tolerance ten times tighter and half the step.

| corner | figure | bench | tighter | difference |
|---|---|---|---|---|
| tt | residue | 3.47264e-6 | 3.47325e-6 | +0.02 % |
| ss | residue | 1.15032e-3 | 1.15050e-3 | +0.02 % |
| ss_cold | residue | 0.665339 | 0.665353 | +0.002 % |
| ff | residue | 1.29450e-8 | 1.25348e-8 | -3.2 % |
| tt | vx_n_high | 6.0541 mV | 6.0543 mV | +0.2 uV |
| tt | gain_error_difference | 1.7024e-5 | 1.7363e-5 | +2.0 % |

The figures are from `rowgm branch --predictions tests/cases/integrator/branch.toml` with and without `--tighter` at a6e8d99 (ss_cold with `--corners ss_cold --hold-windows 12`), on the hand-written stand-in branch (14 um of res_xhigh_po_1p41 for each half, Cs of 1 pF, 10 nfet and 60 pfet reset fingers, 8 top-plate fingers). The residue moves by 3 % at ff, where about 1e-8 V of charge is left at the end of the window. The same 0.33 nV would be under a tenth of the charge at the 5 nV floor. The gain error difference is the difference of two drops of about 3.6 mV and moves by 0.3 uV. The tt pair is also held by tests/test_settling.py within 2 %.

One tt corner takes about 11 s of one core at the bench's settings and about 22 s at the tighter ones.

## Notes

ngspice-45 drops the temperature coefficient of the res_xhigh_po body, so at -40 and 85 C the simulated resistor is the 25 C sheet of its res setting. The predictions of branch.toml are made with the resistor as ngspice simulates it, so that the two agree, and the true resistor at -40 C is larger.

The bench adds no wiring capacitance (wiring_pf of the parameter file) to the branch.
