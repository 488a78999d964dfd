# rowgm

rowgm sizes and draws the amplifier of a switched-RC delta-sigma audio modulator on SKY130 at 1.2 V, after "A 0.6-V 82-dB Delta-Sigma Audio ADC Using Switched-RC Integrators" (IEEE JSSC, 2005). The amplifier is a two-stage opamp with a pfet-input folded-cascode first stage, an nfet common-source second stage, Miller compensation with a nulling resistor, and a power-down pin. rowgm writes its schematic netlist and its layout (gdstk) from a design point, and the block is signed off over corners and mismatch by `signoff`.

## Set-up

On a fresh clone:

    make        # installs into .venv and builds the views of the default design
    make test   # builds the tables, the views and the integrator, runs the tests, the whole sign-off and its own stand-ins

## Tools

The project needs these tools on PATH, and sky130A under `$PDK_ROOT`:

| tool | used for |
|---|---|
| python3.11 | the package, in .venv (gdstk, NumPy, pytest and matplotlib from PyPI) |
| ngspice | the benches |
| Magic, Netgen, KLayout | DRC, extraction and LVS, run by signoff |
| signoff | the project's sign-off (`signoff run signoff/ota.toml`) |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. Sign-off's LVS matches a res_xhigh_po resistor by its two ends only and does not compare its body, so `make test` follows it with `rowgm resistors`, which compares each poly resistor's third terminal and length (within 1 %) in the extracted netlist with the schematic. It then runs `rowgm wiring check`, which compares the wiring of each net of the extracted netlist with the committed wiring table that the sizing reads, so that a layout change that moves the wiring fails until the table is written afresh. The same check holds the folding nodes' wiring and their coupling to the inputs to the layout budget of the rowgm architecture (Layout), and `rowgm gap` holds the extracted phase margin to the same budget at every point of the ac rows driven at INP (not those driven at INN, which lose 4.85 to 6.42 degrees to the extraction in `signoff run signoff/ota.toml` against `signoff sim signoff/ota.toml ac --schematic` on the tree of d39e1de; Amplifier layout, Results), against the schematic's run (`signoff sim signoff/ota.toml ac --schematic`) that the test command makes after the sign-off. It also runs `rowgm arrangement`, which holds the two devices of each matched pair on one centroid in both axes, because the kit's Monte Carlo models no gradient and its offset samples cannot tell a common-centroid block from a plain row. ngspice-45 also drops the temperature coefficient of the res_xhigh_po body, so `make test` then runs `rowgm tempco`, which repeats the ac and slew rows, at the request's crossings as well, and the branch transient with each body's length scaled to the model card's resistance at the run's temperature, and last `rowgm second-look`, which holds the sizing's slew, current and offset predictions at tt to the sign-off's runs. SIGNOFF OPEN means that every failure is listed in signoff/pending, the one list of what is not yet met or not yet built.

## Commands

| command | reads | writes |
|---|---|---|
| `rowgm views` | designs/ota/point.toml | build/views/ota/ota.spice, ota.params.spice, build/gds/ota.gds |
| `rowgm tables` | designs/ota.toml, signoff/ota.limits.toml, the kit's models | build/tables/CORNER/DEVICE.npz at the request's first finger width and DEVICE_wW.npz at each other width, build/tables/passives.toml with the mismatch pairs at every width |
| `rowgm integrator` | designs/ota.toml, designs/ota/point.toml, the tables, build/views/ota/ | build/views/integrator/branch.toml, load.toml, branch.spice, branch.params.spice |
| `rowgm size` (`make size`) | designs/ota.toml, designs/ota/wiring.toml, the tables, the passives table, and designs/ota/differences.toml where the request names it | build/views/ota/point.toml and predictions.toml: the amplifier sized from the tables against the integrator's load, with the integrator's study run in turn on Cp and a VICM sweep, and a line for each corner of the specification where the offset's sigma or its systematic part passes the request's budget; `--trade N` adds N designs from the least tail current up. Its point is kept in designs/ota/sized/ and is the signed-off point, designs/ota/point.toml; the hand-sized first cut is kept in designs/ota/first-cut/ |
| `rowgm differences` (`make differences`) | a signed-off point, its sign-off's extracted values, designs/ota.toml, the tables | designs/ota/differences.toml: at every corner of the sizing the extracted gain, unity-gain frequency and phase margin against the sizing's model of the same point, for the next `rowgm size`; run outside CI, with a count of passes |
| `rowgm second-look` | designs/ota/sized/predictions.toml, build/signoff/ota/spec/ | nothing; compares the sizing's slew edges, quiescent current and offset sigma at tt with the sign-off of the sized point, and exits 1 when one is outside its bound |
| `make accept` | build/views/ota/, build/views/integrator/ | designs/ota/sized/, designs/ota/point.toml (the sized point), then designs/ota/ota.spice and designs/integrator/ drawn from it (committed, held equal by sign-off's rebuilt check) |
| `make signoff` | the views, benches/ | build/signoff/ota/, then `rowgm resistors` |
| `rowgm resistors` | build/views/ota/ota.spice, build/signoff/ota/netlists/ota.spice | nothing; exits 1 when a poly resistor's third terminal or length differs between the schematic and the extracted netlist |
| `rowgm wiring write` (`make wiring`) | an extracted netlist, build/signoff/ota/netlists/ota.spice by default | designs/ota/wiring.toml: each net's wiring capacitance, finger terminals, wiring a terminal and largest couplings, committed for the sizing (Amplifier layout, Wiring table); run outside CI after a sign-off |
| `rowgm wiring check` | build/signoff/ota/netlists/ota.spice, designs/ota/wiring.toml | nothing; prints every net's total and every listed coupling in both, then the wiring of fa and fb and the couplings of INP and INN to each against the layout budget, and exits 1 when a figure is outside the table's tolerance or missing on one side (Amplifier layout, Wiring table), or when a budget figure is at or over its limit of 60 or 5 fF (rowgm architecture, Layout) |
| `rowgm gap` | build/signoff/ota/spec/values.csv (--extracted), build/signoff/ota.sim.ac/spec/values.csv of `signoff sim signoff/ota.toml ac --schematic` (--schematic) | nothing; prints the schematic's and the extraction's phase margin, unity-gain frequency and gain at every point of the ac rows with their differences, then the largest phase margin difference, and exits 1 when the extraction takes more than 5 degrees of phase margin at a point (rowgm architecture, Layout); it reads the rows driven at INP only |
| `rowgm convert --width DEVICE=W ... --output FILE` | a design point, designs/ota.toml, the tt tables, optionally the integrator's load view (--load) | FILE: the point with each named device's family at its new finger width, every moved device's fingers solved at the current and terminal voltages of the present schematic at tt; prints every device's current before and after and the offset sigma by hand at each device's own width. designs/ota/first-cut/point.toml was written by it from tests/cases/convert/hand_1um.toml (its first line gives the command) |
| `rowgm arrangement` | designs/ota/point.toml, designs/ota.toml and the tt corner of its limits | build/arrangement/ (the tt operating point of the schematic); prints, for the input pair, the sinks and the mirror, the fingers of each device, the difference of their centroids in x and y and the offset that a threshold gradient of 1 mV per 100 um along x and along y gives, at the devices and at the input through gm over gm1, then the largest at the input, and exits 1 when a pair's centroids are more than 1 nm apart in either axis or its devices have unequal finger counts (rowgm architecture, Layout) |
| `rowgm tempco` (`make tempco`) | designs/ota.toml, signoff/ota.toml and its limits, build/signoff/ota/netlists/ota.spice and spec/values.csv, build/tables/passives.toml, build/views/integrator/, signoff/pending | build/tempco/BENCH/POINT/ and build/tempco/branch/CORNER/; prints the ac and slew rows at every point, and at the request's [[amplifier.corner]] crossings, which the sign-off does not run, and the branch figures at every corner of the limits and of the request's [[integrator.corner]] entries, the sampled residue against the ideal charge among them, with each res_xhigh_po body lengthened by the model card's factor, and exits 1 on a row or bound that misses without a rowgm:tempco row in signoff/pending, or on such a row under which nothing misses |
| `make charts` | build/tables | docs/tables/*.png, the committed charts of the tables |
| `rowgm branch` | designs/ota.toml, signoff/ota.limits.toml, build/views/integrator/branch.spice, branch.params.spice, branch.toml, build/views/ota/ota.params.spice | build/integrator/branch/CORNER/; prints the branch transient's figures at every corner against the predictions of branch.toml, and exits 1 when one is outside its limit |
| `make tables-benchmark` | designs/ota.toml | build/benchmark/; prints the wall times of the table build and of one ngspice process a point |
| `make sampling-noise` | build/views/integrator/branch.spice and branch.params.spice, build/views/ota/ota.params.spice, benches/integrator/sampling_noise.sp | build/integrator/noise/ (probe, noisy and quiet runs, result.toml); prints the sampled noise of one branch against kT/Cs and exits 1 when they differ by more than three standard errors (outside CI, docs/sampling-noise.md) |
| `rowgm loop` (`make loop`) | designs/ota.toml, the limits' corners, build/views/ota/ and build/views/integrator/ | build/integrator/loop/CORNER_real and CORNER_ideal; prints the integrator's settling, common-mode and virtual-ground figures at each corner. It runs outside CI, for about 20 minutes on 4 cores at 64 clocks |

A design request with a missing key, a value of the wrong sign or a kit that rowgm does not size stops `rowgm tables` and `rowgm integrator` with a message that names the key, and nothing is written. `rowgm integrator` also stops, writing nothing, when the gap and edges leave no sampling window or when the sized branch misses a bound of the request.

A device of a design point takes the point's finger_width unless its entry gives its own `width`, and each mirror family (a diode with the transistors of its kind on its gate) and each matched pair must share one width. A design point with a missing key, a value of the wrong sign, a length or width under the kit's least, a family at two widths, or a kit that rowgm does not draw stops `rowgm views` with a message that names the key, and nothing is written.

## Layout of the repository

| path | content |
|---|---|
| rowgm/ | the package: topology, design-point reader, netlister, gm/ID and passives tables, resistor check, command line |
| rowgm/layout/ | gdstk generators (rows of nfet_01v8_lvt and pfet_01v8_lvt fingers, cap_mim_m3_1, res_xhigh_po) and the amplifier's layout |
| designs/ota.toml | the design request: kit, finger widths, locked limits, the tables' settings and the integrator's |
| designs/ota/ | the design point, the committed schematic netlist and the wiring table |
| designs/integrator/ | the committed views of `rowgm integrator` |
| benches/ | ngspice decks run by signoff, and benches/integrator/ run by rowgm |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| docs/ | the first-cut hand calculation (ota-first-cut.md), the layout (ota-layout.md), the review table (review.md), the gm/ID tables (tables.md, with its charts in docs/tables/), the integrator study (integrator.md), the branch transient (branch-bench.md) the sampled noise of the switched-RC branch (sampling-noise.md) and the integrator loop bench (integrator-loop.md) |
| tests/ | pytest, with tests/cases for inputs written here and tests/fixtures for files taken from elsewhere |
