* fa at 95.1 fF and fb at 20 fF, both to VSS; tail, INP and INN on larger figures
.subckt cell INP INN VSS
X0 fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 fa fa fa VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 fa vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X4 fb vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Cw0 fa VSS 95.1e-15
Cw1 fb VSS 20e-15
Cw2 tail VSS 1e-12
Cw3 INP tail 5e-14
Cw4 INN tail 5e-14
.ends cell
