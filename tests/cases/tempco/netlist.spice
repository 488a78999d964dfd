* a cell with two poly resistors and a capacitor, for the length scaling
.subckt cell A B VSS
X1 A m VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
X2 m B VSS sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=1
X3 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
