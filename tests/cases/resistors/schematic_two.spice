* schematic with two poly resistors between the same nets, over different bodies
.subckt part a b VSS VDD
Xr1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
Xr2 a b VDD sky130_fd_pr__res_xhigh_po_1p41 l=2.8
.ends part
