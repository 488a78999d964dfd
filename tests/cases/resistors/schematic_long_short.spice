* schematic with two poly resistors between the same nets, of two lengths
.subckt part a b VSS
Xr1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
Xr2 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.6
.ends part
