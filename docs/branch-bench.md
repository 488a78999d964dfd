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

The residue at tt is near 1e-6 of the charge step, so the deck sets reltol = 1e-6, vntol = 1e-9 V and abstol = 1e-14 A, with a maximum step of 200 ps. Integration is by Gear's method. With the trapezoidal rule at the same settings, the stiff parasitic modes of the switch junctions rang after the clock edges, and the residue at ff read 2.97e-8 (`rowgm branch` at 7001851). Trapezoidal integration at ten times tighter tolerances and a 100 ps step read 2.80e-9 in the raw file of `rowgm branch --tighter --corners ff` at 7001851, as Gear's method does at the bench's settings. `rowgm branch --tighter` runs the bench with reltol and vntol ten times tighter at the same step and the deck's abstol, because at an abstol of 1e-15 A the held pair's operating point before the transient stopped on a timestep too small (at 78f39cd). With Gear's method, abstol at 1e-15 and a 100 ps step, the tt run stopped on a timestep too small at the PH2B source.

| corner | residue, bench | residue, tighter | difference |
|---|---|---|---|
| tt | 4.49600e-7 | 4.49671e-7 | +0.016 % |
| ss | 1.49774e-5 | 1.49806e-5 | +0.022 % |
| ss_cold | 2.09215e-5 | 2.09218e-5 | +0.001 % |
| ff | 2.80614e-9 | 2.80615e-9 | +0.001 % |

Every VX, gain error and time constant moved by 0.002 % or less between the two runs. The figures are from `rowgm branch` and `rowgm branch --tighter` at ac61f17, on the views that `rowgm integrator` wrote at that commit, with the single pfet reset and abstol also ten times tighter. On the held pair of 78f39cd at tt, the bench read 4.16220e-7 and the present tighter settings 4.16386e-7 (+0.04 %), each from one call of the bench's own simulate step with its settings. In the same runs the charge scatters by about 1e-13 V over the last windows of the held phase, a thousandth of the 1e-10 V floor on the missing charge.

One tt corner takes about 19 s of one core at the bench's settings and about 32 s at the tighter ones. The four corners take 40 s on two cores.

## Results

| figure | tt predicted | tt simulated | ss predicted | ss simulated | ss_cold predicted | ss_cold simulated | ff predicted | ff simulated |
|---|---|---|---|---|---|---|---|---|
| r_half_ohm | 26503.6 | 26495.9 | 30464.7 | 30456.1 | 30471.7 | 30463.1 | 22528.3 | 22521.7 |
| ron_n_ohm | 114.942 | 114.929 | 180.868 | 180.854 | 124.956 | 124.937 | 72.0025 | 71.9969 |
| ron_p_ohm | 132.194 | 132.559 | 178.048 | 178.607 | 164.748 | 165.405 | 93.0695 | 93.2999 |
| tau_ns | 10.5447 | 10.4295 | 13.726 | 13.6853 | 13.9111 | 13.8173 | 7.89854 | 7.76209 |
| residue | 4.36779e-07 | 4.16220e-07 | 1.38810e-05 | 1.38923e-05 | 1.67814e-05 | 1.53978e-05 | 3.00501e-09 | 2.58790e-09 |
| vx_n_high (mV) | 4.3181 | 4.3060 | 5.7249 | 5.7107 | 3.9615 | 3.9513 | 3.2815 | 3.2710 |
| vx_n_low (mV) | 0.8603 | 0.8728 | 0.9978 | 1.0128 | 0.6911 | 0.7010 | 0.7309 | 0.7417 |
| vx_p_high (V) | 1.199010 | 1.198990 | 1.139010 | 1.139000 | 1.139090 | 1.139070 | 1.259060 | 1.259040 |
| vx_p_low (V) | 1.195040 | 1.195040 | 1.134360 | 1.134360 | 1.134780 | 1.134780 | 1.255760 | 1.255770 |
| gain_error_n (%) | 0.21583 | 0.21522 | 0.29499 | 0.29426 | 0.20413 | 0.20361 | 0.15924 | 0.15873 |
| gain_error_p (%) | 0.24806 | 0.24807 | 0.29041 | 0.29063 | 0.26878 | 0.26920 | 0.20564 | 0.20551 |
| gain_error_difference (%) | 0.03243 | 0.03296 | 0.00406 | 0.00341 | 0.06474 | 0.06554 | 0.04650 | 0.04688 |

The figures are from `rowgm branch` at 78f39cd against the branch.toml that `rowgm integrator` wrote at the same commit, and every figure with a limit is within it. Every VX is within 16 uV of its prediction and every gain error within 0.32 % of it. The predicted time constant, that of the network's slowest mode, is 0.3 to 1.7 % longer than the simulated one, which is the log slope of the summed plate voltage over the middle of the window. The residue comes out 13.9 % under to 0.1 % over its prediction. The model leaves out the middle node of the pfet reset falling from VDD to VICM early in phase 1 and the transfer switch's charge, and counts half of phase 1's rising edge as conducting.

## With the body's temperature coefficient

ngspice-45 drops the temperature coefficient of the res_xhigh_po body, so at -40 and 85 C the simulated resistor is the 25 C sheet of its res setting. The predictions of the [prediction] tables of branch.toml are made with the resistor as ngspice simulates it, so that the two agree. The resistors of the Results table are equal at ss and ss_cold for this reason, and that table cannot confirm the model's residue.

`rowgm tempco` runs the same bench with the resistor that the model card means. Each corner gets its own copy of branch.spice in which every res_xhigh_po length l is written as 0.0592 + f (l - 0.0592) um, because the kit takes the body as l - 0.0592 um long. The factor is f = 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs at the corner's res setting and tc2 = 2.7e-6, as the passives table holds them. The heads keep their own coefficients, which ngspice applies. The kit draws the resistor's capacitance to the substrate over l + 2.08 um, so the copy also moves that capacitance, by 17 % at ss_cold for the 30 um halves. It is a few femtofarads against Cs/2 of 225 to 255 fF. The copy is included in place of branch.spice, and the figures are compared with the [design] tables of branch.toml, which the integrator step made with the model sheet. The comparison uses the limits of the Figures section, and r_half_ohm must also be within 0.5 % of the model's value. The run fails the test command when the residue, either gain error or the halves' difference misses its bound in the design request, unless signoff/pending lists the miss under rowgm:tempco. The sampled residue is held to the residue's bound at every corner, each corner a miss of its own (rowgm:tempco:branch_sampled_residue_CORNER). The bench also runs at the design request's extra corners of the integrator, tt_hot, ff_hot_low and ff_hot, each with its own factor. No design table holds them, so there only the sampled residue is judged and the other figures are shown. The residue against the held charge may fall under the bench's resolution at those corners, and the table then shows it as unresolved.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| factor f | 0.9951 | 0.8525 | 1.1817 | 1.1622 |
| r_half_ohm, model | 26373.2 | 25977.9 | 35999.8 | 26175.8 |
| r_half_ohm, simulated | 26365.9 | 25982 | 35975.2 | 26159.1 |
| tau_ns, model | 10.4934 | 11.7492 | 16.3412 | 9.16601 |
| tau_ns, simulated | 10.3781 | 11.6863 | 16.2837 | 9.02333 |
| residue, model | 4.06406e-07 | 2.08801e-06 | 8.69357e-05 | 4.61247e-08 |
| residue, simulated | 3.86988e-07 | 2.05694e-06 | 8.20846e-05 | 4.13804e-08 |
| gain_error_n (%), simulated | 0.2163 | 0.3448 | 0.1724 | 0.1367 |
| gain_error_p (%), simulated | 0.2493 | 0.3405 | 0.2280 | 0.1770 |
| gain_error_difference (%), simulated | 0.0331 | 0.0041 | 0.0555 | 0.0404 |

The figures are from `rowgm tempco` on the tree of 78f39cd. Every simulated resistor is within 0.1 % of the model's value, every figure with a limit is within it, and the residue, both gain errors and the difference stay under their bounds of 1e-4, 0.5 % and 0.1 %. The residue at ss_cold is 8.21e-5, because the integrator sizes R1 for the residue less 15 %.

With every body at its drawn length (`rowgm tempco --unscaled` at 8148f6b, on the branch of that commit), the same runs gave the residues of the Results table to six digits, so the copy in place of branch.spice leaves the rest of the bench as it was. r_half_ohm then misses the model's value by 14 to 17 % at ss, ss_cold and ff, which the 0.5 % limit catches.

## Sampled charge

The residue measures the window's end against the held phase 1's own settled charge, so a charge that settles away from the ideal goes unseen. The sampled residue measures the same window against the ideal charge 2 (vin - VICM) instead. An off reset switch's current in phase 1 flows through its half's 2 R1, and the plate settles away from the input by that current times 2 R1, which no settling time removes. The pfet reset is therefore a held pair (see the integrator document, Branch), and the integrator sizes both switches for their leakage.

| corner | factor f | sampled residue, high | sampled residue, low | xp - drive, high (mV) | xp - drive, low (mV) | predicted | against 1e-4 |
|---|---|---|---|---|---|---|---|
| tt | 0.9951 | 7.687e-07 | 8.041e-06 | 0.0012 | 0.0069 | 6.86e-07 | within |
| ss | 0.8525 | 5.580e-06 | 8.785e-06 | -0.0016 | 0.0077 | 6.37e-06 | within |
| ss_cold | 1.1817 | 5.250e-05 | 9.089e-05 | -0.0158 | 0.0641 | 8.69e-05 | within |
| ff | 1.1622 | 1.774e-06 | 7.817e-06 | 0.0015 | 0.0068 | 4.97e-08 | within |
| tt_hot | 0.8615 | 2.075e-05 | 3.623e-06 | -0.0072 | 0.0057 | - | within |
| ff_hot_low | 0.8705 | 2.823e-04 | 5.148e-06 | -0.1669 | 0.0047 | - | miss |
| ff_hot | 0.8705 | 8.922e-05 | 5.938e-06 | -0.0278 | 0.0050 | 8.02e-05 | within |

The figures are from `rowgm tempco` on the tree of 78f39cd, and the predictions from the [design] and [hot] tables of its branch.toml. tt_hot and ff_hot_low have no prediction, because no table of tt at 85 C exists and ff_hot_low is not sized for. Six corners hold the bound. At ff, 85 C, 1.14 V the plate device's leakage leaves xp 0.17 mV low at the top of the swing, and the sampled residue reads 2.82e-4. It is listed in signoff/pending under rowgm:tempco with its analysis. At the low input the transient reads 5 to 7 uV more on xp at every corner, cold ones among them, which the tables' drain current at VGS = 0 does not hold, so the low input's sampled residue is up to 160 times its prediction at ff, where both are under 1e-5.

## Notes

The bench adds no wiring capacitance (wiring_pf of the parameter file) to the branch.
