* base.spice without its wiring capacitance
.subckt cell INP INN VSS
X0 fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X1 fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 fa fa fa VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 fa vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X4 fb vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends cell
