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

The run writes branch.raw with the clocks, VCM, the drive and input nodes, and the `xn`, `xp` and `top` nodes of each copy. All measurement is done in rowgm/settling.py on that file.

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
| sampled_residue | abs(Q(end) - Q_ideal) / abs(Q(start) - Q_ideal), the greater of the high and low inputs, each also shown as sampled_residue_high and sampled_residue_low |
| plate_error_n_high_mv, plate_error_p_high_mv, plate_error_n_low_mv, plate_error_p_low_mv | v(xn) - v(drive) and v(xp) - v(drive) where the window ends, in mV |

Q is v(xn) + v(xp) - 2 v(top), which is proportional to the charge on the two sampling capacitors. Q(start) is read where PH1 starts to rise, Q(end) where the window ends (one edge and one window later) and Q_final at the last sample of the run. Q_ideal is 2 (v(drive) - v(vcm)), the charge of two plates that settle on the input. The middle input is not used for the residue, because its charge step is close to zero by design of the split branch.

The residue and the gain errors are compared with the predictions within 20 % of the predicted value, and each VX within 5 mV. vdd and both inputs must equal the predictions' within 1 uV, which catches a prediction made at another supply or full scale. The resistor, switch resistances, time constant and gain error difference are shown for diagnosis and carry no limit. cs_pf and ron_sample_ohm are inputs of the prediction that the transient does not give back, and the table says so. The integrator step predicts neither the sampled residue nor the plate errors, so `rowgm branch` shows the sampled residue without judging it, and `rowgm tempco` holds it to the request's bound.

A measurement that cannot be made stops `rowgm branch` with a message naming the corner, the raw file and the cause. These cases are:

- a failed ngspice run, a missing or garbled raw file, or a missing vector,
- clocks that are not at their expected level at the measured instants,
- a charge step under 1 mV in phase 1, a charge that starts less than 1 mV from Q_ideal, or less than 1e-10 V of charge still missing at the end of the window,
- a held phase 1 that still moves by more than 1 % of the missing charge over its last window (`--hold-windows N` lengthens it),
- a corner without a prediction, or a prediction that is missing or is not a number.

## Accuracy

The residue at tt is near 1e-6 of the charge step, so the deck sets reltol = 1e-6, vntol = 1e-9 V and abstol = 1e-14 A, with a maximum step of 200 ps. Integration is by Gear's method. With the trapezoidal rule at the same settings, the stiff parasitic modes of the switch junctions rang after the clock edges, and the residue at ff read 2.97e-8 (`rowgm branch` at 7001851). Trapezoidal integration at ten times tighter tolerances and a 100 ps step read 2.80e-9 in the raw file of `rowgm branch --tighter --corners ff` at 7001851, as Gear's method does at the bench's settings. `rowgm branch --tighter` runs the bench with reltol, vntol and abstol ten times tighter at the same step. With Gear's method, abstol at 1e-15 and a 100 ps step, the tt run stopped on a timestep too small at the PH2B source.

| corner | residue, bench | residue, tighter | difference |
|---|---|---|---|
| tt | 4.49600e-7 | 4.49671e-7 | +0.016 % |
| ss | 1.49774e-5 | 1.49806e-5 | +0.022 % |
| ss_cold | 2.09215e-5 | 2.09218e-5 | +0.001 % |
| ff | 2.80614e-9 | 2.80615e-9 | +0.001 % |

Every VX, gain error and time constant moved by 0.002 % or less between the two runs. The figures are from `rowgm branch` and `rowgm branch --tighter` at ac61f17, on the views that `rowgm integrator` wrote at that commit. In the same runs the charge scatters by about 1e-13 V over the last windows of the held phase, a thousandth of the 1e-10 V floor on the missing charge.

One tt corner takes about 19 s of one core at the bench's settings and about 32 s at the tighter ones. The four corners take 40 s on two cores.

## Results

| figure | tt predicted | tt simulated | ss predicted | ss simulated | ss_cold predicted | ss_cold simulated | ff predicted | ff simulated |
|---|---|---|---|---|---|---|---|---|
| r_half_ohm | 44361.8 | 44360.9 | 51001.6 | 50999.8 | 51008.6 | 51006.8 | 37707.8 | 37707.7 |
| ron_n_ohm | 180.560 | 180.556 | 284.106 | 284.093 | 196.299 | 196.261 | 113.117 | 113.120 |
| ron_p_ohm | 209.316 | 209.477 | 280.219 | 280.418 | 260.973 | 261.182 | 152.185 | 152.315 |
| tau_ns | 10.3426 | 10.4449 | 13.6141 | 13.7203 | 14.0854 | 14.1040 | 7.66659 | 7.74753 |
| residue | 4.16441e-7 | 4.49600e-7 | 1.42011e-5 | 1.49774e-5 | 2.07357e-5 | 2.09215e-5 | 2.47844e-9 | 2.80614e-9 |
| vx_n_high (mV) | 4.0537 | 4.0464 | 5.3735 | 5.3648 | 3.7186 | 3.7120 | 3.0806 | 3.0744 |
| vx_n_low (mV) | 0.8079 | 0.8148 | 0.9369 | 0.9452 | 0.6489 | 0.6542 | 0.6863 | 0.6922 |
| vx_p_high (V) | 1.199063 | 1.199054 | 1.139074 | 1.139065 | 1.139138 | 1.139130 | 1.259077 | 1.259068 |
| vx_p_low (V) | 1.195304 | 1.195308 | 1.134700 | 1.134704 | 1.135063 | 1.135066 | 1.255860 | 1.255865 |
| gain_error_n (%) | 0.20268 | 0.20232 | 0.27698 | 0.27654 | 0.19168 | 0.19134 | 0.14954 | 0.14924 |
| gain_error_p (%) | 0.23481 | 0.23458 | 0.27321 | 0.27298 | 0.25451 | 0.25431 | 0.20098 | 0.20074 |
| gain_error_difference (%) | 0.03220 | 0.03242 | 0.00346 | 0.00323 | 0.06279 | 0.06305 | 0.05145 | 0.05161 |

The figures are from `rowgm branch` at b09d667 against the branch.toml that `rowgm integrator` wrote at the same commit, and every figure with a limit is within it. Every VX is within 10 uV of its prediction, and every gain error is 0.08 to 0.20 % below its prediction. The simulated time constant is 0.1 to 1.1 % longer than predicted, and because the window is 11 to 20 time constants, the residue comes out 0.9 to 13 % above its prediction. The largest share is at ff, where the window is the most time constants.

Before bc5c55e, branch.toml rounded each figure to nine decimal places and wrote the ff residue as 2e-9, which the simulated 2.806e-9 missed by 40 % (`rowgm branch` at ac61f17).

## With the body's temperature coefficient

ngspice-45 drops the temperature coefficient of the res_xhigh_po body, so at -40 and 85 C the simulated resistor is the 25 C sheet of its res setting. The predictions of the [prediction] tables of branch.toml are made with the resistor as ngspice simulates it, so that the two agree. The resistors of the Results table are equal at ss and ss_cold for this reason, and that table cannot confirm the model's residue.

`rowgm tempco` runs the same bench with the resistor that the model card means. Each corner gets its own copy of branch.spice in which every res_xhigh_po length l is written as 0.0592 + f (l - 0.0592) um, because the kit takes the body as l - 0.0592 um long. The factor is f = 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs at the corner's res setting and tc2 = 2.7e-6, as the passives table holds them. The heads keep their own coefficients, which ngspice applies. The kit draws the resistor's capacitance to the substrate over l + 2.08 um, so the copy also moves that capacitance, by 17 % at ss_cold for the 30 um halves. It is a few femtofarads against Cs/2 of 225 to 255 fF. The copy is included in place of branch.spice, and the figures are compared with the [design] tables of branch.toml, which the integrator step made with the model sheet. The comparison uses the limits of the Figures section, and r_half_ohm must also be within 0.5 % of the model's value. The run fails the test command when the residue, either gain error or the halves' difference misses its bound in the design request, unless signoff/pending lists the miss under rowgm:tempco. The sampled residue is held to the residue's bound at every corner, each corner a miss of its own (rowgm:tempco:branch_sampled_residue_CORNER). The bench also runs at the design request's extra corners of the integrator, tt_hot, ff_hot_low and ff_hot, each with its own factor. No design table holds them, so there only the sampled residue is judged and the other figures are shown. The residue against the held charge may fall under the bench's resolution at those corners, and the table then shows it as unresolved.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| factor f | 0.9951 | 0.8525 | 1.1817 | 1.1622 |
| r_half_ohm, model | 44143.3 | 43486.1 | 60268.5 | 43817.5 |
| r_half_ohm, simulated | 44142.8 | 43497.0 | 60250.6 | 43807.4 |
| tau_ns, model | 10.2924 | 11.6582 | 16.4944 | 8.89483 |
| tau_ns, simulated | 10.3937 | 11.7333 | 16.5798 | 9.00465 |
| residue, model | 3.87708e-7 | 2.18984e-6 | 9.98924e-5 | 3.81224e-8 |
| residue, simulated | 4.18703e-7 | 2.31455e-6 | 1.01864e-4 | 4.21424e-8 |
| gain_error_n (%), simulated | 0.2033 | 0.3242 | 0.1620 | 0.1285 |
| gain_error_p (%), simulated | 0.2357 | 0.3199 | 0.2154 | 0.1729 |
| gain_error_difference (%), simulated | 0.0326 | 0.0039 | 0.0534 | 0.0445 |

The figures are from `rowgm tempco` at 8148f6b. Every simulated resistor is within 0.03 % of the model's value, every figure with a limit is within it, and both gain errors and the difference stay under their bounds of 0.5 % and 0.1 %. The residue at ss_cold is 1.019e-4, which misses the request's bound of 1e-4 by 1.9 %. The integrator sized R1 to 9.989e-5 by the model with no margin, and the simulated time constant is 0.5 % longer than the model's. The miss is listed as rowgm:tempco:branch_residue until the integrator's resistor search leaves room for that difference.

With every body at its drawn length (`rowgm tempco --unscaled` at 8148f6b), the same runs give the residues of the Results table to six digits, so the copy in place of branch.spice leaves the rest of the bench as it was. r_half_ohm then misses the model's value by 14 to 17 % at ss, ss_cold and ff, which the 0.5 % limit catches.

## Sampled charge

The residue measures the window's end against the held phase 1's own settled charge, so a charge that settles away from the ideal goes unseen. In phase 1 the pfet reset switch Xreset_p of each half is off with its gate at VDD. Its subthreshold current flows from VDD through the half's resistor of 2 R1 into IN, and xp settles above the input by that current times 2 R1. The sampled residue measures the same window against the ideal charge instead.

| corner | factor f | sampled residue, high | sampled residue, low | xp - drive, high (mV) | xp - drive, low (mV) | against 1e-4 |
|---|---|---|---|---|---|---|
| tt | 0.9951 | 1.410e-3 | 3.880e-3 | 1.056 | 3.114 | miss |
| ss | 0.8525 | 2.182e-3 | 5.881e-3 | 1.645 | 4.693 | miss |
| ss_cold | 1.1817 | 9.402e-5 | 9.767e-5 | -0.017 | 0.061 | within |
| ff | 1.1622 | 3.420e-4 | 9.765e-4 | 0.255 | 0.786 | miss |
| tt_hot | 0.8615 | 2.236e-2 | 5.639e-2 | 16.66 | 45.25 | miss |
| ff_hot_low | 0.8705 | 0.1046 | 0.2789 | 77.37 | 225.0 | miss |
| ff_hot | 0.8705 | 0.1275 | 0.2904 | 94.01 | 235.0 | miss |

The figures are from the branch part of `rowgm tempco` at eb40564, on the views of designs/integrator at 4b7ba7c. A script ran that part alone, through the same calls, because the build held no sign-off values for the ac and slew benches. The low input reads worse at every corner. xn stays within 1.1 mV of the drive everywhere. Only ss_cold holds the bound, where the leak is under 0.1 mV and the sampled residue is near the residue against the held charge (9.49e-5). At the hot corners the residue against the held charge reads 4.0e-8 at tt_hot and is unresolved at both ff_hot corners, while the charge at the window's end is still up to 29 % as far from the ideal as at the start of phase 1. The six misses are listed in signoff/pending under rowgm:tempco until the branch's sizing deals with the leak.

## Notes

The bench adds no wiring capacitance (wiring_pf of the parameter file) to the branch.
