* a poly resistor named without its width
.subckt cell A B VSS
X1 A B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.8
.ends cell
