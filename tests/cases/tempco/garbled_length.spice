* a poly resistor whose length is not a number
.subckt cell A B VSS
X1 A B VSS sky130_fd_pr__res_xhigh_po_1p41 l=two
.ends cell
