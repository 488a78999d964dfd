* two fingers a side on the pair; fb at 10 fF to VSS, 8 fF to INP, 3 fF to INN and 2 fF to fa
.subckt cell INP INN VSS
X0 fa INN tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 fa INN tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 fb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X3 fb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X4 fb vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Cw0 fb VSS 10e-15
Cw1 fb INP 8e-15
Cw2 fb INN 3e-15
Cw3 fb fa 2e-15
Cw4 fa VSS 30e-15
.ends cell
