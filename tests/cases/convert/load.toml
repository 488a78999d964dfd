# a load view in the form that rowgm integrator writes, with round figures; ss has the largest CI
[header]
format = 1
kit = "sky130A"

[corner.tt]
beta = 0.52
cl_pf = 0.9
cs_pf = 0.5
ci_pf = 1.0
cp_pf = 0.4
amplifier_input_pf = 0.2

[corner.ss]
beta = 0.5
cl_pf = 1.1
cs_pf = 0.6
ci_pf = 1.2
cp_pf = 0.45
amplifier_input_pf = 0.25
