# Integrator loop bench

The loop bench closes the pseudo-differential first integrator of "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators" (Sections II and IV-B) around the sized amplifier, and loads it with the next stage's switched-RC input branch. The same integrator is also run with an ideal amplifier, and each figure compares the two runs clock by clock, so that the branch's own errors (gain error, sampling residue, charge injection) drop out of the settling figures. `rowgm loop` runs both forms at tt, ss, ss_cold and ff and prints one table per corner. It runs outside CI. pytest runs a short form of the real bench at tt.

## Circuit

Each half (a and b) of the integrator is built as follows.

| element | connection |
|---|---|
| amplifier | ota, with INP at vicm, INN as the virtual ground, PD low, and IBIAS fed by a pfet_01v8_lvt mirror from an ideal 5 uA reference |
| CI | sky130_fd_pr__cap_mim_m3_1, ci_side square, top plate at INN and bottom plate at OUT |
| input branch | src_branch from the input through source_ohm, with VG at INN and VCM at vicm |
| wiring | an ideal capacitor of wiring_pf from INN to ground |
| load | a second src_branch driven by OUT, with its phases swapped, and with VG at an ideal vicm source that stands for the next integrator |

The load samples OUT in phase 2 and resets in phase 1, so in phase 1 the amplifier drives the next stage's resistors to VSS and VDD. This is the phase 1 resistive load of Section II of the paper.

The timing and the branch's values are read from the integrator's parameter view (period, gap, edge, window, source_ohm, full_scale, cs_pf, ci_pf, ci_side, wiring_pf), and vicm from the amplifier's.

| signal | waveform |
|---|---|
| PH1 | pulse(0 vdd 0 edge edge window period) |
| PH2 | PH1 delayed by period/2 |
| PH1B, PH2B | the complements |
| input, half a | vdd/2 + v(n) |
| input, half b | vdd/2 - v(n) |
| v(n) | +full_scale/4 and -full_scale/4 in turn, changing over one edge centred in the gap before PH1 rises |

The first clock is a preset. Bench-only switches (1 mohm on) hold each OUT at vdd/2 and each INN at vicm until phase 2 of that clock has ended, and then open over one edge during the gap. The clocks that are counted start after the preset, and the first of them samples v(n) = +full_scale/4. The parameter clocks (64 by default) sets the counted clocks, and the run stops at (clocks + 1) periods.

At t = 0 no top-plate switch is on yet, so every top plate floats in the operating point. Without help, ngspice found an operating point at ss_cold with a bottom plate of the load far outside the supplies, which took several clocks to decay. The deck therefore gives .ic values to the top plates (vicm) and the bottom plates (the value of their source) of all four branches, by the branch's internal node names (top, xn and xp).

The ideal form (benches/integrator/loop_ideal.sp) puts a voltage-controlled voltage source of gain 1e6 from INP - INN in place of each amplifier, with its output referred to vdd/2. Both decks include the integrator from benches/integrator/integrator.spice. The ideal form is a second deck and not a parameter of the first, because ngspice-45 stops with a fatal error at any .if in a deck that loads the kit's model files.

## Figures

Every figure is read at the end of a phase's window, which is the start of that phase's falling edge (clock k, counted from 1, ends phase 1 at k period + edge + window and phase 2 half a period later). The differential output is out_a - out_b.

| figure | definition |
|---|---|
| settling error, phase 2 | the largest over the clocks of the absolute difference, real less ideal, of the differential output's change from the end of phase 1 to the end of phase 2, in mV and as a fraction of the full-scale change (Cs/CI times full_scale/2) |
| settling error, phase 1 | the same for the change from the end of the previous clock's phase 2 to the end of phase 1 (for clock 1, from the end of the preset's phase 2) |
| common-mode drift | (out_a + out_b)/2 - vdd/2 at the end of phase 2, last clock less first, for each run |
| common-mode excursion | the value of (out_a + out_b)/2 - vdd/2 at the end of phase 2 of greatest magnitude, with its sign, for each run |
| virtual ground | the largest \|v(inn) - vicm\| over both halves and every clock, at the end of phase 1 and at the end of phase 2, for each run |

The clock at which each settling error occurs is printed with it. The deck writes time, out_a, out_b, inn_a and inn_b to loop.raw, and rowgm reads the file and interpolates linearly between its points. Every instant read is a breakpoint of the clock sources, so it is a point of the raw file.

A run that fails in ngspice, a raw file that is missing or garbled, a vector that is missing or not finite, a run that ends before phase 2 of its last clock, and a figure that is not finite each stop the command with a message. No figure is printed for a corner unless both of its runs were read in full.

## Running

`rowgm loop [--clocks N] [--corners NAME ...]` (or `make loop CLOCKS=N`) reads the corners from the limits file that designs/ota.toml names, and the views from build/views. It runs one ngspice process for each corner and form, with one thread, in build/integrator/loop/CORNER_real and CORNER_ideal, up to `--jobs` at a time (by default the cores that the command may use). The real runs are started first, because they take longest.

| option | default | meaning |
|---|---|---|
| --clocks | 64 | counted clocks after the preset |
| --corners | every corner of the limits file | corner names |
| --jobs | the usable cores | ngspice processes at a time |
| --max-step | 2e-9 | the transient's largest step in s |
| --reltol | 1e-5 | ngspice's reltol |

## Transient settings

The step and the tolerance were chosen by running 2 clocks at two corners with several settings and comparing the printed figures with those of the finest run. The first study was made on the stand-in branch (`rowgm loop --clocks 2 --corners tt ss` at 052f91f, with `--reltol 1e-3`, `--reltol 1e-4` and `--max-step 5e-10 --reltol 1e-4`). The second was made on the generated branch, where the common-mode figures proved more sensitive (`rowgm loop --clocks 2 --corners tt ff` at 9ded243, with `--reltol 1e-4`, with the defaults and with `--max-step 5e-10`).

| branch | setting | settling errors, largest difference | common-mode drift, largest difference |
|---|---|---|---|
| stand-in | 2 ns, reltol 1e-3 | 4 uV | 26 uV |
| stand-in | 2 ns, reltol 1e-4 | 3.4 uV | 2 uV |
| stand-in | 0.5 ns, reltol 1e-4 | reference | reference |
| generated | 2 ns, reltol 1e-4 | 17 uV | 0.83 mV |
| generated | 2 ns, reltol 1e-5 (default) | 3.0 uV | 0.10 mV |
| generated | 0.5 ns, reltol 1e-5 | reference | reference |

The common-mode drift is an integral of charge, so its numerical error adds up over the clocks, and it is the figure that sets the tolerance. At reltol 1e-4 on the generated branch, the error of up to 0.83 mV a clock could add up to 52 mV over 64 clocks. At the default of 2 ns and 1e-5 it is 0.10 mV a clock or less, against a drift of 7 mV a clock at tt. A 64-clock run at the defaults took 28 min (`taskset -c 2-5 rowgm loop --clocks 64` at 9ded243, on 4 cores while other work used the rest of the machine).

The short form in pytest checks each step only to 10 %, so it runs at ngspice's default reltol of 1e-3. On the stand-in branch its steps at 1e-3 were within 0.01 mV of the finest run. On the generated branch it took 37 s on one core in `pytest` at cfb577e, and 51 to 63 s in three runs at 9ded243 with the same deck and settings, as the machine's speed varied.

## Results

Every table below is from `taskset -c 2-5 rowgm loop` with the clocks given. Settling errors give the figure in mV, its fraction of the full-scale change (400 mV in every run) and the clock where it occurs. Real and ideal figures are separated by a slash. The ideal run's virtual ground stayed within 0.7 uV in every run and is left out.

### Generated branch

These runs used the branch netlist and parameters of `rowgm integrator` at cfb577e, which equal those committed at e4e0fe8 on main and are unchanged at 538967f (Cs 0.45 pF, CI 0.90 pF, 53 top-plate switch fingers of 1 x 0.35 um).

`rowgm loop --clocks 64` at 9ded243:

| corner | settling error, phase 2 | settling error, phase 1 | common-mode drift (mV) | common-mode excursion (mV) | virtual ground, real, phase 1 / phase 2 end (mV) |
|---|---|---|---|---|---|
| tt | 96.38 mV, 0.241, clock 64 | 33.26 mV, 0.083, clock 63 | -479.6 / -437.5 | -528.8 / -485.0 | 14.65 / 41.30 |
| ss | 46.73 mV, 0.117, clock 63 | 24.54 mV, 0.061, clock 64 | -437.5 / -324.8 | -474.1 / -359.9 | 4.48 / 24.98 |
| ss_cold | 0.41 mV, 1.03e-3, clock 4 | 0.19 mV, 4.69e-4, clock 61 | -146.3 / -140.6 | -170.1 / -165.2 | 1.07 / 1.12 |
| ff | 140.16 mV, 0.350, clock 64 | 43.64 mV, 0.109, clock 63 | -510.5 / -464.8 | -574.7 / -527.7 | 23.24 / 56.51 |

`rowgm loop --clocks 16 --build build/loop16` at 9ded243, which stops before the outputs leave their range:

| corner | settling error, phase 2 | settling error, phase 1 | common-mode drift (mV) | common-mode excursion (mV) | virtual ground, real, phase 1 / phase 2 end (mV) |
|---|---|---|---|---|---|
| tt | 0.12 mV, 2.98e-4, clock 2 | 0.31 mV, 7.75e-4, clock 16 | -213.6 / -104.3 | -262.7 / -151.8 | 0.40 / 0.37 |
| ss | 0.29 mV, 7.30e-4, clock 2 | 0.12 mV, 3.00e-4, clock 15 | -127.4 / -77.3 | -164.0 / -112.4 | 0.28 / 0.25 |
| ss_cold | 0.41 mV, 1.03e-3, clock 4 | 0.18 mV, 4.59e-4, clock 15 | -34.9 / -33.4 | -58.7 / -58.1 | 1.04 / 1.11 |
| ff | 0.08 mV, 2.04e-4, clock 2 | 1.10 mV, 2.76e-3, clock 16 | -299.4 / -110.5 | -363.6 / -173.4 | 0.39 / 0.37 |

### Stand-in branch

Before the generator was merged, the bench was run on a hand-written stand-in of the branch views (Cs 1 pF, CI 2 pF, 8 top-plate switch fingers of 1 x 0.15 um), which is not committed. These runs were made at reltol 1e-4, the default then (`rowgm loop --clocks 64` at 2c76656):

| corner | settling error, phase 2 | settling error, phase 1 | common-mode drift (mV) | common-mode excursion (mV) | virtual ground, real, phase 1 / phase 2 end (mV) |
|---|---|---|---|---|---|
| tt | 0.16 mV, 4.09e-4, clock 4 | 0.15 mV, 3.63e-4, clock 6 | -5.35 / +8.58 | -7.28 / +7.52 | 0.45 / 0.37 |
| ss | 0.69 mV, 1.73e-3, clock 64 | 0.23 mV, 5.79e-4, clock 63 | +25.29 / +26.66 | +24.34 / +26.13 | 0.37 / 0.21 |
| ss_cold | 40.27 mV, 0.101, clock 35 | 3.05 mV, 7.63e-3, clock 13 | -526.7 / -2991.1 | -567.2 / -3040.3 | 124.70 / 123.64 |
| ff | 0.13 mV, 3.25e-4, clock 6 | 0.10 mV, 2.41e-4, clock 4 | -45.18 / -27.93 | -47.98 / -29.84 | 0.43 / 0.37 |

## Findings

The generated branch moves the output common mode by itself. With the ideal amplifier at tt, the common mode falls by 48 mV in the first clock and then by about 7 mV a clock. The 53 top-plate switch fingers of each branch hold about 156 fF of gate (1 x 0.35 um each at about 8.3 fF/um2), so their channel charge at turn-off is some tens of fC, which is tens of mV on CI of 0.9 pF. With the stand-in's 8 smaller fingers the ideal run rose by 0.14 mV a clock. The pseudo-differential integrator has no common-mode feedback (pending row rowgm:integrator:common_mode), so the drift is integrated without bound. After 64 clocks the common mode is 0.17 to 0.53 V below vdd/2 in the ideal runs.

The real amplifier holds its virtual ground within 0.45 mV at tt, ss and ff while the outputs stay inside their range, and within 1.11 mV at ss_cold. Over the first 16 clocks of the generated branch its phase 2 settling error is 0.08 to 0.41 mV (2.0e-4 to 1.03e-3 of full scale), largest at ss_cold. Its phase 1 error grows with the common mode's fall and reaches 1.10 mV at ff by clock 16. By clock 64 at tt, ss and ff the lower output reaches the bottom of its range, the virtual ground moves by up to 57 mV, and the settling errors reach 0.12 to 0.35 of full scale. These 64-clock figures measure the missing common-mode control and not the amplifier's settling.

With the amplifier in the loop, the common mode falls faster than with the ideal amplifier (by 109 mV at tt and 189 mV at ff over 16 clocks), while the virtual ground is still within 0.4 mV. The cause of most of this has not been analysed. The amplifier's own virtual-ground offset accounts for a small part. The branch integrates that offset, because the top plate is held at vicm in phase 1 and at the virtual ground in phase 2, so each clock moves both outputs by Cs/CI times the offset. On the stand-in at tt, the real run drifted 0.22 mV a clock more than the ideal one, against 0.19 to 0.22 mV for Cs/CI = 0.5 and the 0.37 to 0.45 mV offset seen. The mismatch offsets of the offset row (sigma 3.31 mV, worst 7.24 mV) would add 1.7 to 3.6 mV a clock in the same way.

At ss_cold, the stand-in's top-plate switches (8 fingers of 1 x 0.15 um at 0.69 V of gate drive) did not bring the top plate to vicm within the window. In the raw files of the 64-clock runs, the ideal run's phase 2 change at ss_cold averaged 40.2 mV on the stand-in (at 2c76656) and 401.8 mV on the generated branch (at cfb577e, reltol 1e-4), against 400 mV.
