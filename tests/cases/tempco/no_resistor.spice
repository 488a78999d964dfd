* a cell with no poly resistor
.subckt cell A B VSS
X3 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
