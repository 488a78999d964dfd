* one coupling from A to B, counted once on each, and a dummy on B
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X1 B B B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
Cw0 A B 1e-14
Cw1 A VSS 4e-15
.ends cell
