* a poly resistor with no length
.subckt cell A B VSS
X1 A B VSS sky130_fd_pr__res_xhigh_po_1p41
.ends cell
