# Integrator

The first integrator of the modulator is a pseudo-differential switched-RC integrator after "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators" (IEEE JSSC, 2005), Sections II and IV. Each half of the pseudo-differential path has its own amplifier, its integrating capacitor CI from INN to OUT, and one split switched-RC input branch into INN. `rowgm integrator` sizes the branch and the capacitors from the integrator section of the design request, the gm/ID tables, the passives table and the amplifier's input capacitance, and writes four views under build/views/integrator/. `make accept` copies them to designs/integrator/, and the sign-off's rebuilt check holds each copy equal to the one just built.

| view | content |
|---|---|
| branch.spice | the subcircuit src_branch, one kit instance a finger |
| branch.params.spice | timing, source resistance, full scale, Cs, CI and the wiring allowance, for the benches |
| branch.toml | sizes, the figures that the bounds judge, every figure at each corner, and phase 1 at the sized branch corners beyond the limits' |
| load.toml | the load on the amplifier: feedback factor, phase 2 load and phase 1 resistive load |

Every figure in this document is from `rowgm integrator` at 78f39cd unless another run is named.

## Branch

The branch follows Section IV-A of the paper. The sampling capacitor is split into two halves of Cs/2, each behind its own resistor of 2 R1 from the input. In phase 1 the shared top plate is held at VICM and both halves sample the input. In phase 2 the top plate goes to the virtual ground, and the bottom plate of one half is reset to VSS by an nfet while the other is reset to VDD by a pair of pfets. The bottom plates then sit at VDD/2 on average in both phases, so no common-mode charge moves into CI.

The pfet reset is a rail device from VDD to a middle node xm and a plate device from xm to xp, both on PH2B. In phase 1 an nfet holds xm at VICM. The plate device's gate at VDD then stands above both its terminals, and the rail device's leakage flows into VICM and not through 2 R1 into the input. A single pfet from VDD to xp, off at VSG = 0, would leave xp above the input by its subthreshold current times 2 R1, which no settling time removes.

| device | kit device | size | from | to | gate |
|---|---|---|---|---|---|
| Xr_n, Xr_p | res_xhigh_po_1p41 | 17.91 um long (2 R1 each) | IN | xn, xp | |
| Xcs_n, Xcs_p | cap_mim_m3_1 | 13.0 um square (Cs/2 each) | top (met4) | xn, xp | |
| Xreset_n | nfet_01v8_lvt | 11 fingers of 1 x 0.15 um | xn | VSS | PH2 |
| Xreset_p_rail | pfet_01v8_lvt | 257 fingers of 1 x 0.5 um | xm | VDD | PH2B |
| Xreset_p | pfet_01v8_lvt | 246 fingers of 1 x 1 um | xp | xm | PH2B |
| Xreset_p_hold | nfet_01v8_lvt | 3 fingers of 1 x 0.15 um | xm | VCM | PH1 |
| Xsample | nfet_01v8_lvt | 23 fingers of 1 x 0.18 um | top | VCM | PH1 |
| Xtransfer | nfet_01v8_lvt | 23 fingers of 1 x 0.18 um | top | VG | PH2 |
| CI (in the integrator) | cap_mim_m3_1 | 26.155 um square | INN (met4) | OUT | |

| port of src_branch | function |
|---|---|
| IN | the input of one pseudo-differential half, VDD/2 plus or minus a quarter of the differential full scale |
| VG | the amplifier's virtual ground, INN |
| VCM | VICM, the top plate's level in phase 1 |
| PH1, PH2 | the two clock phases, high when on |
| PH2B | the complement of PH2, for the pfet reset |
| VDD, VSS | supply |

Cs is 0.692 pF and CI 1.384 pF at the nominal MIM setting, so Cs/CI is 0.5. The paper gives no coefficients, so this value is our choice, stated in the design request.

## Timing

The clock is 3.072 MHz, so T/2 is 162.76 ns. Each phase is fully on for a window of T/2 less the non-overlap gap (5 ns) and both of its edges (3 ns each), 151.76 ns. The benches drive PH1 as `pulse(0 vdd 0 edge edge window period)` and PH2 as the same pulse delayed by T/2. The gap and the edge time are keys of the design request.

## Sampled noise

The kT/C figure counts the noise sampled in both phases (through the resistors in phase 1, at the reset in phase 2), in both halves of the pseudo-differential path, as uncorrelated and white from 0 to fs/2, so that 1/OSR of it falls in the band. Referred to the differential input the in-band noise is 4 kT / (Cs OSR), where Cs is one half's whole sampling capacitance. Splitting Cs into two halves does not change it, because the halves' charge noise adds. The signal is a full-scale differential sine, (Vpp/2)^2 / 2. The amplifier's noise and the DAC capacitors are not counted.

| case | full scale | Cs a half | temperature | kT/C noise |
|---|---|---|---|---|
| paper, 4.8 pF over both halves | 0.8 Vpp | 2.4 pF | 27 C | -88.70 dBFS |
| paper, 4.8 pF over both halves | 0.8 Vpp | 2.4 pF | 85 C | -87.93 dBFS |
| least Cs for the request's -85 dBFS | 1.6 Vpp | 0.305 pF | 85 C | -85.00 dBFS |
| drawn Cs at the low MIM setting (ff) | 1.6 Vpp | 0.607 pF | 85 C | -87.98 dBFS |

The paper states less than -85 dB for its 4.8 pF. Read as the sum over both halves, as above, the recomputed figure is 3.7 dB better than that. Read as 4.8 pF a half, it would be 3 dB better again. tests/test_integrator.py holds both the paper's figure and the least Cs against a hand calculation written in the test.

## Capacitors and feedback factor

At Cs/CI = 0.5 the feedback factor beta = CI / (CI + Cs + Cp) reaches 0.5 when Cs equals Cp. Cp is the amplifier's input capacitance, the request's wiring allowance (0.05 pF) and what the top-plate switches put on the virtual ground: both terminals of the on transfer switch and the drain of the off sampling switch, from the tables.

The amplifier's input capacitance is the gate capacitance of the 80 fingers of 4 x 0.75 um of m2 (INN's only device), BSIM4's cgg with the overlap parts added, from an operating point of the committed design point in a follower at each corner. It is 0.554, 0.584, 0.502 and 0.520 pF at tt, ss, ss_cold and ff. The full CGG overstates what INN sees with INP held, because the tail follows half the input, so the beta it gives is on the low side.

Cs is the larger of the noise minimum at the low MIM setting and Cp at every corner's MIM setting, and CI follows from Cs/CI. Each Cs/2 and CI is the smallest square MIM on the 5 nm grid that holds its value. Because the top-plate switches' capacitance depends on R1, which depends on Cs and on the reset switches' capacitance and leakage, the step repeats capacitors, resistor and switches until none changes (7 passes, at most 20). Where the passes cycle between a few grid points, the cycle's shortest R1 that meets every bound with its own switches is taken.

| corner | Cs (pF) | CI (pF) | Cp (pF) | amplifier input (pF) | beta | CL, phase 2 (pF) |
|---|---|---|---|---|---|---|
| tt | 0.692 | 1.384 | 0.650 | 0.554 | 0.508 | 1.373 |
| ss | 0.782 | 1.554 | 0.680 | 0.584 | 0.515 | 1.536 |
| ss_cold | 0.782 | 1.554 | 0.596 | 0.502 | 0.530 | 1.513 |
| ff | 0.607 | 1.223 | 0.616 | 0.520 | 0.500 | 1.218 |

## Input resistor

R1 is the largest resistor that settles the sampled charge to a residue of 1e-4 within the window at every corner, with the reset switches' leakage counted (see Leakage below) and the kit's model sheet at the corner's res setting and temperature. It is sized for the residue less 15 %, because the model leaves out the transfer switch's channel charge, which lowers the top plate as phase 2 ends and shrinks the charge error where phase 1 starts by 0.08 to 0.1 V of 0.8 V at the top of the swing in the branch transient. The sheet rises in the cold, so ss_cold (res and cap high, -40 C) binds. Note that ngspice-45 drops the body's temperature coefficient (the tool row rowgm:benches:xhigh_po_temperature), so the sizing takes the sheet of the kit's model from the passives table and not the simulated one.

The residue comes from the network of phase 1 with each half's plate on its own node: each plate behind its own 2 R1 to the input node, which reaches the ideal source through the source resistance (100 ohm), the reset switches' drain capacitance on the plates, Cs/2 from each plate to the top plate, and the sampling switch from the top plate to VICM. The plates leave phase 2 at VSS and VDD with the top plate at VICM. Through the falling edge and the gap the top plate floats while the plates follow the input, and phase 1 then lasts the window and half of its rising edge, in which the sampling switch conducts. The residue is the error of the summed plate voltage v(xn) + v(xp) - 2 v(top) left where phase 1 starts to fall, as a share of the error where it starts to rise, the greater of the two ends of the swing. The halves differ because the pfet half carries the plate device's 246 fingers.

The sampling switch is the least-area nfet whose on-resistance is within 5 % of R1 at every corner (a key of the request). 23 fingers of 1 x 0.18 um give 885 ohm at ss_cold, where its gate has 0.79 V over a source at VICM = 0.35 V.

| corner | 2 R1, model (kOhm) | sampling switch (ohm) | tau (ns) | residue |
|---|---|---|---|---|
| tt | 26.4 | 219 | 10.49 | 4.1e-7 |
| ss | 26.0 | 518 | 11.75 | 2.1e-6 |
| ss_cold | 36.0 | 885 | 16.34 | 8.7e-5 |
| ff | 26.2 | 104 | 9.17 | 4.6e-8 |

Each half's resistor is 17.91 um of the 1.41 um res_xhigh_po, with its length from the sheet and the end resistance of the passives table (R = sheet L / W + 2 end).

## Leakage

In phase 1 both reset switches are off, and each off current flows through its half's 2 R1 and the shared source resistance, so it shifts the sampled charge by (2 R1 + 2 Rsource) (I_p - I_n) in summed plate volts. I_n is the nfet's drain current at VGS = 0 and VDS = vin. I_p is the plate device's current at the gate at VDD over the larger of xp and xm: out of xp above VICM, at VSG = vin - VDD, and into it below. Both come from the tables, with a bias past the table's gate or body axis read at the axis' edge, which can only overstate the current. The leakage's share of the charge error where phase 1 starts is added to the residue, and the sum, the sampled residue, is held to the same bound.

The leakage is judged at the limits' corners and at the request's branch corners ([[integrator.corner]]) that have a table of the same process and temperature: ff at 85 C and 1.26 V uses the ff_hot table. tt at 85 C has no table and is held only by the branch transient. ff at 85 C and 1.14 V is marked sized = false and left to the transient: there the plate device stands only 0.17 V off at the top of the swing, and its leakage would need 290 fingers of 2 um or more, with which no rail device of 500 fingers or fewer keeps the gain error and the halves' difference within their bounds (listed under rowgm:tempco in signoff/pending).

The two switches share what the settling leaves of the residue at each corner, and at least 20 % of it where the settling binds. The nfet is sized within half of it and the pfet pair within the rest. The plate device takes any of the table's lengths, up to the fingers its leakage allows. The rail device starts at 0.5 um, because at 0.35 um it sank 106 uA into VICM at ff, 85 C. The hold switch is the fewest fingers at 0.15 um that keep xm within 10 mV of VICM against the rail device's leakage and bring it there within a tenth of the window.

| corner | leakage error, top of the swing (uV) | leakage error, bottom (uV) | sampled residue | rail device into VICM (uA) |
|---|---|---|---|---|
| tt | -0.4 | -0.1 | 6.9e-7 | 0.053 |
| ss | -4.2 | -0.8 | 6.4e-6 | 0.138 |
| ss_cold | 0.0 | 0.0 | 8.7e-5 | 0.000 |
| ff | 0.0 | 0.0 | 5.0e-8 | 0.005 |
| ff at 85 C, 1.26 V | -61.2 | -9.9 | 8.0e-5 | 10.19 |

## Reset switches and gain error

In phase 2 each half's resistor still carries the input into its reset switch, so node X sits at VX of equation (1) and the integrator's coefficient loses the gain error of equation (3), (Cs/CI) Ron / (2 R1 + Ron) for a half. Ron is the switch's VDS over its current in the tables' triode region, the nfet at VGS = VDD and VDS = VX, and each pfet at VSG = VDD with the pair's drop the sum of the two at one current, and VX is solved together with it. The bound of 0.5 % is checked at the smallest resistor (res low at 85 C, 2 R1 = 19.61 kOhm) with every corner's switch and supply, at the input that loads the switch most (the top of the swing for the nfet, the bottom for the pfet). The two halves' gain errors at VDD/2 must differ by 0.1 % or less, because the difference leaves common-mode charge of (Cs/2)(VDD/2) times it behind every clock.

The nfet is the least-area device that meets its gain error and its leakage. The pfet pair is the least-area pair that meets its gain error, its leakage, and at VDD/2 the nfet's error within the difference at every corner. Fingers are then added, nfet first and then the rail device, until the halves meet their difference.

| figure | worst | corner | bound |
|---|---|---|---|
| residue | 8.69e-5 | ss_cold | 1e-4 |
| sampled residue | 8.69e-5 | ss_cold | 1e-4 |
| gain error, nfet half | 0.458 % | ss | 0.5 % |
| gain error, pfet half | 0.450 % | ss | 0.5 % |
| halves' difference | 0.0999 % | ss_cold | 0.1 % |
| beta | 0.500 | ff | 0.5 or more |
| kT/C noise | -87.98 dBFS | ff | -85 dBFS or less |

A case just past each bound is rejected: one grid step more resistor misses the residue less its margin, one finger less on the nfet or the rail device misses a gain error or the difference, one plate finger past the leakage allowance fails it, and a difference bound that no switch pair can reach stops the step (tests/test_integrator.py).

## Load on the amplifier

load.toml gives the amplifier's load in both phases. The next stage's input branch is taken equal to this one (Cnext = Cs, R2 = R1), which is our choice because the paper gives no values for the second integrator.

| figure | value | where |
|---|---|---|
| beta, phase 2 | 0.500 | least, ff |
| CL = Cnext + CI (Cs + Cp) / (CI + Cs + Cp) | 1.536 pF | greatest, ss |
| phase 1 resistive load | 9.81 kOhm to VDD/2 | least, res low at 85 C |
| beta, phase 1 | 0.679 | least, ff |

In phase 1 the next stage's branch is in its own phase 2, so OUT drives two resistors of 2 R2 into the next stage's reset switches at VSS and VDD, which is R2 to VDD/2. The lumped CL is below the specified 2 pF, so the benches' applied load of max(2 pF, CL) stays at 2 pF.

## Second looks

| figure | second look | result |
|---|---|---|
| kT/C noise | a hand calculation in tests/test_integrator.py | equal to 1e-9 dB (`pytest tests/test_integrator.py` at 1707836) |
| kT/C noise | a transient noise simulation of one branch (the sampling-noise document), run on the branch of a816150 and not since | phase 1 at tt over 2000 clocks: the sampled variance is 0.980 of kT/Cs times the noisy share of the loop and the held-source factor, with a standard error of 0.031 (`make sampling-noise` at a816150) |
| residue, gain error, VX | the branch transient at tt, ss, ss_cold and ff (the branch transient document); tests/test_settling.py holds tt within 20 % on the residue and the gain errors and 5 mV on VX | every VX within 16 uV, every gain error within 0.32 % of its prediction, the residue 13.9 % under to 0.1 % over it (`rowgm branch` at 78f39cd) |
| sampled residue, leakage | the branch transient with the body's tc restored at the limits' corners and the three branch corners (`rowgm tempco`, the branch transient document) | see that document's Sampled charge section |
| settling in both phases, common-mode drift | the integrator bench with the sized amplifier over 64 clocks (the integrator loop document), run on the branch of 9ded243 (a single pfet reset, 53 top-plate fingers of 1 x 0.35 um) and not since | over the first 16 clocks the phase 2 settling error is 0.08 to 0.41 mV (up to 1.03e-3 of the full-scale step, at ss_cold) and the virtual ground within 1.1 mV; the output common mode falls by 33 to 110 mV with the ideal amplifier and 35 to 299 mV with the real one over those clocks, and by 64 clocks the lower output reaches its rail at tt, ss and ff (`rowgm loop --clocks 16` and `--clocks 64` at 9ded243); open: rowgm:integrator:common_mode |

The predictions of the branch transient use the resistor as ngspice simulates it, since the simulation has no body tc. The predicted time constant is that of the network's slowest mode, 0.3 to 1.7 % longer than the transient's, which reads the summed plate voltage's log slope over the middle of the window.

## Not modelled

The switches' charge injection and clock feedthrough are not in the predictions, beyond the residue's margin for the transfer switch's charge. On the branch of 9ded243 the integrator bench showed the top-plate switches' channel charge moving the output common mode by about 7 mV a clock at tt, which only common-mode feedback can hold. The held pair's middle node swings from VDD to VICM every clock, drawing its charge from VDD and VICM and not from the input. The DAC capacitors of the modulator, the common-mode feedback of the pseudo-differential pair (open under rowgm:integrator:common_mode) and the power-down states of the branch (open under rowgm:integrator:power_down_preset and power_down_reset) are not part of this study. The resistor's own capacitance to the substrate is in the kit's model, and so in the benches, but not in the predictions.
