# Integrator

The first integrator of the modulator is a pseudo-differential switched-RC integrator after "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators" (IEEE JSSC, 2005), Sections II and IV. Each half of the pseudo-differential path has its own amplifier, its integrating capacitor CI from INN to OUT, and one split switched-RC input branch into INN. `rowgm integrator` sizes the branch and the capacitors from the integrator section of the design request, the gm/ID tables, the passives table and the amplifier's input capacitance, and writes four views under build/views/integrator/. `make accept` copies them to designs/integrator/, and the sign-off's rebuilt check holds each copy equal to the one just built.

| view | content |
|---|---|
| branch.spice | the subcircuit src_branch, one kit instance a finger |
| branch.params.spice | timing, source resistance, full scale, Cs, CI and the wiring allowance, for the benches |
| branch.toml | sizes, the figures that the bounds judge, and every figure at each corner |
| load.toml | the load on the amplifier: feedback factor, phase 2 load and phase 1 resistive load |

Every figure in this document is from `rowgm integrator` at bc5c55e unless another run is named.

## Branch

The branch follows Section IV-A of the paper. The sampling capacitor is split into two halves of Cs/2, each behind its own resistor of 2 R1 from the input. In phase 1 the shared top plate is held at VICM and both halves sample the input. In phase 2 the top plate goes to the virtual ground, and the bottom plate of one half is reset to VSS by an nfet while the other is reset to VDD by a pfet. The bottom plates then sit at VDD/2 on average in both phases, so no common-mode charge moves into CI.

| device | kit device | size | from | to | gate |
|---|---|---|---|---|---|
| Xr_n, Xr_p | res_xhigh_po_1p41 | 30 um long (2 R1 each) | IN | xn, xp | |
| Xcs_n, Xcs_p | cap_mim_m3_1 | 10.455 um square (Cs/2 each) | top (met4) | xn, xp | |
| Xreset_n | nfet_01v8_lvt | 7 fingers of 1 x 0.15 um | xn | VSS | PH2 |
| Xreset_p | pfet_01v8_lvt | 36 fingers of 1 x 0.35 um | xp | VDD | PH2B |
| Xsample | nfet_01v8_lvt | 53 fingers of 1 x 0.35 um | top | VCM | PH1 |
| Xtransfer | nfet_01v8_lvt | 53 fingers of 1 x 0.35 um | top | VG | PH2 |
| CI (in the integrator) | cap_mim_m3_1 | 21.06 um square | INN (met4) | OUT | |

| port of src_branch | function |
|---|---|
| IN | the input of one pseudo-differential half, VDD/2 plus or minus a quarter of the differential full scale |
| VG | the amplifier's virtual ground, INN |
| VCM | VICM, the top plate's level in phase 1 |
| PH1, PH2 | the two clock phases, high when on |
| PH2B | the complement of PH2, for the pfet reset |
| VDD, VSS | supply |

Cs is 0.450 pF and CI 0.900 pF at the nominal MIM setting, so Cs/CI is 0.5. The paper gives no coefficients, so this value is our choice, stated in the design request.

## Timing

The clock is 3.072 MHz, so T/2 is 162.76 ns. Each phase is fully on for a window of T/2 less the non-overlap gap (5 ns) and both of its edges (3 ns each), 151.76 ns. The benches drive PH1 as `pulse(0 vdd 0 edge edge window period)` and PH2 as the same pulse delayed by T/2. The gap and the edge time are keys of the design request.

## Sampled noise

The kT/C figure counts the noise sampled in both phases (through the resistors in phase 1, at the reset in phase 2), in both halves of the pseudo-differential path, as uncorrelated and white from 0 to fs/2, so that 1/OSR of it falls in the band. Referred to the differential input the in-band noise is 4 kT / (Cs OSR), where Cs is one half's whole sampling capacitance. Splitting Cs into two halves does not change it, because the halves' charge noise adds. The signal is a full-scale differential sine, (Vpp/2)^2 / 2. The amplifier's noise and the DAC capacitors are not counted.

| case | full scale | Cs a half | temperature | kT/C noise |
|---|---|---|---|---|
| paper, 4.8 pF over both halves | 0.8 Vpp | 2.4 pF | 27 C | -88.70 dBFS |
| paper, 4.8 pF over both halves | 0.8 Vpp | 2.4 pF | 85 C | -87.93 dBFS |
| least Cs for the request's -85 dBFS | 1.6 Vpp | 0.305 pF | 85 C | -85.00 dBFS |
| drawn Cs at the low MIM setting (ff) | 1.6 Vpp | 0.393 pF | 85 C | -86.10 dBFS |

The paper states less than -85 dB for its 4.8 pF. Read as the sum over both halves, as above, the recomputed figure is 3.7 dB better than that. Read as 4.8 pF a half, it would be 3 dB better again. tests/test_integrator.py holds both the paper's figure and the least Cs against a hand calculation written in the test.

## Capacitors and feedback factor

At Cs/CI = 0.5 the feedback factor beta = CI / (CI + Cs + Cp) reaches 0.5 when Cs equals Cp. Cp is the amplifier's input capacitance, the request's wiring allowance (0.05 pF) and what the top-plate switches put on the virtual ground: both terminals of the on transfer switch and the drain of the off sampling switch, from the tables.

The amplifier's input capacitance is the gate capacitance of the 256 fingers of m2 (INN's only device), BSIM4's cgg with the overlap parts added, from an operating point of the committed design point in a follower at each corner. It is 0.207, 0.215, 0.193 and 0.198 pF at tt, ss, ss_cold and ff. The pair runs in weak inversion, about 0.8 fF a finger. The full CGG overstates what INN sees with INP held, because the tail follows half the input, so the beta it gives is on the low side.

Cs is the larger of the noise minimum at the low MIM setting and Cp at every corner's MIM setting, and CI follows from Cs/CI. Each Cs/2 and CI is the smallest square MIM on the 5 nm grid that holds its value. Because the top-plate switches' capacitance depends on R1, which depends on Cs, the step repeats capacitors, resistor and switches until none changes (8 passes, at most 20).

| corner | Cs (pF) | CI (pF) | Cp (pF) | amplifier input (pF) | beta | CL, phase 2 (pF) |
|---|---|---|---|---|---|---|
| tt | 0.450 | 0.900 | 0.407 | 0.207 | 0.512 | 0.889 |
| ss | 0.511 | 1.012 | 0.412 | 0.215 | 0.523 | 0.993 |
| ss_cold | 0.511 | 1.012 | 0.380 | 0.193 | 0.532 | 0.984 |
| ff | 0.393 | 0.794 | 0.400 | 0.198 | 0.500 | 0.790 |

## Input resistor

R1 is the largest resistor that settles the sampled charge to a residue of 1e-4 within the window at every corner, with the kit's model sheet at the corner's res setting and temperature. The sheet rises in the cold, so ss_cold (res and cap high, -40 C) binds. Note that ngspice-45 drops the body's temperature coefficient (the tool row rowgm:benches:xhigh_po_temperature), so the sizing takes the sheet of the kit's model from the passives table and not the simulated one.

The residue comes from the two-node network of phase 1: the source resistance (100 ohm) and both halves' resistors in parallel (R1) into the bottom plates, with the reset switches' drain capacitance there, Cs across to the top plate, and the sampling switch from the top plate to VICM. In the gap before phase 1 the top plate floats while the bottom plates follow the input, so the charge error starts on the top plate. The residue is the charge error left at the end of the window as a share of the one at its start. Conduction during the clock edges is left out, which makes the figure pessimistic.

The sampling switch is the least-area nfet whose on-resistance is within 5 % of R1 at every corner (a key of the request). At ss_cold its gate has 0.69 V over a source at VICM = 0.45 V, and the kit's nfet_01v8_lvt has its highest threshold at the shortest length, so a 1 x 0.15 um finger reads 518 kOhm and a 1 x 0.35 um finger 79 kOhm there. 53 fingers of 0.35 um give 1.5 kOhm, and they add about 0.15 pF to Cp. A lower VICM would shrink them.

| corner | 2 R1, model (kOhm) | sampling switch (ohm) | tau (ns) | residue |
|---|---|---|---|---|
| tt | 44.1 | 249 | 10.29 | 3.9e-7 |
| ss | 43.5 | 572 | 11.66 | 2.2e-6 |
| ss_cold | 60.3 | 1497 | 16.49 | 1.0e-4 |
| ff | 43.8 | 119 | 8.89 | 3.8e-8 |

Each half's resistor is 30 um of the 1.41 um res_xhigh_po, with its length from the sheet and the end resistance of the passives table (R = sheet L / W + 2 end).

## Reset switches and gain error

In phase 2 each half's resistor still carries the input into its reset switch, so node X sits at VX of equation (1) and the integrator's coefficient loses the gain error of equation (3), (Cs/CI) Ron / (2 R1 + Ron) for a half. Ron is the switch's VDS over its current in the tables' triode region, the nfet at VGS = VDD and VDS = VX, the pfet at VSG = VDD and VSD = VDD - VX, and VX is solved together with it. The bound of 0.5 % is checked at the smallest resistor (res low at 85 C, 2 R1 = 32.8 kOhm) with every corner's switch and supply, at the input that loads the switch most (the top of the swing for the nfet, the bottom for the pfet). The two halves' gain errors at VDD/2 must differ by 0.1 % or less, because the difference leaves common-mode charge of (Cs/2)(VDD/2) times it behind every clock.

Each switch is the least-area device that meets its own bound, and then fingers are added, nfet count first, until the halves meet their difference. The pfet is 36 fingers of 0.35 um against the nfet's 7 of 0.15 um, 5.1 times the width.

| figure | worst | corner | bound |
|---|---|---|---|
| residue | 9.99e-5 | ss_cold | 1e-4 |
| gain error, nfet half | 0.431 % | ss | 0.5 % |
| gain error, pfet half | 0.424 % | ss | 0.5 % |
| halves' difference | 0.097 % | ss_cold | 0.1 % |
| beta | 0.500 | ff | 0.5 or more |
| kT/C noise | -86.10 dBFS | ff | -85 dBFS or less |

A case just past each bound is rejected: one grid step more resistor misses the residue, one finger less on either reset switch misses a gain error or the difference, and a difference bound that no switch pair can reach stops the step (tests/test_integrator.py).

## Load on the amplifier

load.toml gives the amplifier's load in both phases. The next stage's input branch is taken equal to this one (Cnext = Cs, R2 = R1), which is our choice because the paper gives no values for the second integrator.

| figure | value | where |
|---|---|---|
| beta, phase 2 | 0.500 | least, ff |
| CL = Cnext + CI (Cs + Cp) / (CI + Cs + Cp) | 0.993 pF | greatest, ss |
| phase 1 resistive load | 16.4 kOhm to VDD/2 | least, res low at 85 C |
| beta, phase 1 | 0.748 | least, ff |

In phase 1 the next stage's branch is in its own phase 2, so OUT drives two resistors of 2 R2 into the next stage's reset switches at VSS and VDD, which is R2 to VDD/2. The lumped CL is below the specified 2 pF, so the benches' applied load of max(2 pF, CL) stays at 2 pF.

## Second looks

| figure | second look | result |
|---|---|---|
| kT/C noise | a hand calculation in tests/test_integrator.py | equal to 1e-9 dB (`pytest tests/test_integrator.py` at 1707836) |
| kT/C noise | a transient noise simulation of one branch (the sampling-noise document) | phase 1 at tt over 2000 clocks: the sampled variance is 0.980 of kT/Cs times the noisy share of the loop and the held-source factor, with a standard error of 0.031 (`make sampling-noise` at a816150) |
| residue, gain error, VX | the branch transient at tt, ss, ss_cold and ff (the branch transient document); tests/test_settling.py holds tt within 20 % on the residue and the gain errors and 5 mV on VX | every VX within 10 uV, every gain error 0.08 to 0.20 % below its prediction, the residue 0.9 to 13 % above it (`rowgm branch` at b09d667) |
| settling in both phases, common-mode drift | the integrator bench with the sized amplifier over 64 clocks (the integrator loop document) | over the first 16 clocks the phase 2 settling error is 0.08 to 0.41 mV (up to 1.03e-3 of the full-scale step, at ss_cold) and the virtual ground within 1.1 mV; the output common mode falls by 33 to 110 mV with the ideal amplifier and 35 to 299 mV with the real one over those clocks, and by 64 clocks the lower output reaches its rail at tt, ss and ff (`rowgm loop --clocks 16` and `--clocks 64` at 9ded243); open: rowgm:integrator:common_mode |

The predictions of the branch transient use the resistor as ngspice simulates it, since the simulation has no body tc. The transient's time constant is 0.1 to 1.1 % longer than predicted. The sampling switch is the likely cause, because the prediction holds it at its resistance near VDS = 0 while the top plate starts phase 1 displaced by 0.3 to 0.4 V.

## Not modelled

The switches' charge injection and clock feedthrough are not in the predictions. The integrator bench shows that the top-plate switches' channel charge moves the output common mode by about 7 mV a clock at tt, which only common-mode feedback can hold. The DAC capacitors of the modulator, the common-mode feedback of the pseudo-differential pair (open under rowgm:integrator:common_mode) and the power-down states of the branch (open under rowgm:integrator:power_down_preset and power_down_reset) are not part of this study. The resistor's own capacitance to the substrate is in the kit's model, and so in the benches, but not in the predictions.
