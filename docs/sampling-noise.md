# Sampled noise of the switched-RC branch

The integrator study counts kT/Cs of sampled thermal noise for each phase and each half of the pseudo-differential integrator, where Cs is the sampling capacitance of one split branch (both MIMs). This testbench is the second look at that figure for phase 1. A transient of one branch at tt is run with noise sources in series with the resistors of its input path, and the charge on the sampling capacitors at the end of every phase 1 window is compared with kT/Cs. It runs outside CI with `make sampling-noise` and takes about two hours on one core.

## Testbench

The deck (benches/integrator/sampling_noise.sp) clocks the branch of build/views/integrator/branch.spice with the period, edge and window of branch.params.spice.

| net | source |
|---|---|
| PH1 | pulse(0 vdd 0 edge edge window period) |
| PH2 | PH1 delayed by period/2 |
| PH2B | the complement of PH2 |
| IN | vdd/2 through source_ohm |
| VG, VCM | VICM of build/views/ota/ota.params.spice |

ngspice gives devices no thermal noise in a transient, so the noise is put in by hand. `rowgm.sampling_noise` copies the subcircuit as src_branch_noisy (build/integrator/noise/branch.noisy.spice) with a voltage source between IN and each res_xhigh_po resistor, and the deck places one more in series with source_ohm. Each source is ngspice's trrandom of type 2, a Gaussian value held for a step TS, with an rms of sqrt(2 k T R / TS), so that its density is 4 k T R at low frequency. TS is the loop's time constant divided by 20, rounded to four digits. The switches' channels are not given noise.

trnoise is not used because its runs can't be repeated. ngspice-45 fills trnoise's Gaussian pool at start-up, before `.option seed`, `setseed` or `set rndseed` in .spiceinit is read, and runs of one deck gave different noise with each of the three. trrandom takes `.option seed`, and two runs of this bench with the same seed gave identical samples.

R is what ngspice simulates at tt. A separate probe run holds the branch's resistors and its phase 1 switches alone in phase 1 (IN at vdd/2, VCM at VICM, PH1 at VDD) and reads the tf output resistance at each resistor's far end and at the top plate. Each MIM stands alone on an ac source at 1 MHz for its capacitance. The same run reads period, edge, window, source_ohm and the temperature back from ngspice.

## Prediction

For the charge on Cs the two halves' resistors are in parallel, so the branch in phase 1 is one RC loop.

| quantity | expression |
|---|---|
| loop resistance | R = source_ohm + (R_n parallel R_p) + R_on |
| noisy share | s = (source_ohm + (R_n parallel R_p)) / R |
| held-source factor | h = 2 (x - 1 + exp(-x)) / x^2, with x = TS / (R Cs) |
| predicted variance | kT/Cs s h |

The held-source factor is the part of the loop's variance that a held source still gives, because its density falls as sinc squared of f TS. It is 0.9835 at TS = tau/20. With every resistance noisy, s would be 1 and the figure kT/Cs.

## Reading

The samples are taken at k period + edge + window, the end of each phase 1 window, where PH1 starts to fall and the top-plate switches are still fully on. Each sample is the charge on the sampling capacitors as a voltage on their sum, (C_n (v(x.xn) - v(x.top)) + C_p (v(x.xp) - v(x.top))) / (C_n + C_p). A second run with every noise source at zero (noise_scale = 0) keeps the same breakpoints and gives the deterministic part, which is subtracted sample by sample. Its time steps are not exactly those of the noisy run (5840459 against 5840430 points in the run below), because the noise moves ngspice's step control. The deterministic part holds the settling residue, the leakage of the reset switches and the first clock's start from the operating point.

The variance is taken with N - 1, and its relative standard error is sqrt(2 / (N - 1)), 3.2 % at 2000 clocks. The command exits with 1 when the measured variance is more than three standard errors from the prediction, and with 2 when the run can't be read. A raw file that stops before the end of its last clock, lacks one of v(x.xn), v(x.xp) and v(x.top), or is garbled fails the reading. tests/test_sampling_noise.py holds these cases and the reading of seeded synthetic samples, and runs no ngspice.

## Result

The figures below were made by `taskset -c 1 make sampling-noise` at a816150, on the branch that `rowgm integrator` writes at that commit (equal to designs/integrator/branch.spice of main at bc5c55e). The work tree then differed from a816150 in docs, README.md and tests only, so the result file names it a816150db809-dirty. The run used 2000 clocks and seed 1, with a noise step of 0.5062 ns (tau/20).

| element | resistance at tt | noisy |
|---|---|---|
| source_ohm, ideal | 100 ohm | yes |
| Xr_n, res_xhigh_po_1p41 of l = 30 um | 44348 ohm | yes |
| Xr_p, res_xhigh_po_1p41 of l = 30 um | 44348 ohm | yes |
| the 53 top-plate switches on PH1, in parallel | 231.6 ohm | no |
| the reset and transfer switches | off in phase 1 | no |

| figure | value |
|---|---|
| Cs (two MIMs of 0.22493 pF, cs_pf 0.44987) | 0.44986 pF |
| loop resistance, time constant | 22506 ohm, 10.124 ns |
| kT/Cs at 27 C | 9.212e-9 V2 (95.98 uV rms) |
| noisy share, held-source factor | 0.9897, 0.9835 |
| predicted variance | 8.967e-9 V2 (94.69 uV rms) |
| measured variance, 2000 samples | 8.784e-9 V2 (93.72 uV rms) |
| measured over predicted | 0.980, one standard error 0.031 |
| measured over kT/Cs | 0.954 |
| ngspice time on one core | 3754 s noisy, 3481 s quiet, 0.4 s probe |

The measured variance is within one standard error of the prediction, so the simulation finds no error in the kT/Cs figure of phase 1 at the 3 % level. The figure with every resistance noisy is kT/Cs, and the 1 % by which the switches' channels are left out is below what 2000 clocks resolve.

## Limits

Only phase 1 of one branch is simulated. The charge transfer in phase 2 and the other half of the pseudo-differential integrator are taken as equal by the study and are not simulated here.

The prediction treats the loop as a single pole. The resistors' end capacitances to the substrate and the switches' junctions are left out of it, and they are a few femtofarads against 0.45 pF.
