* a poly resistor continued on a second line, which could carry another length
.subckt cell A B VSS
X1 A B VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
+ mult=2
.ends cell
