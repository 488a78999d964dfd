* extracted, the same two resistors listed in the other order
.subckt part a b VSS VDD
X0 b a VDD sky130_fd_pr__res_xhigh_po_1p41 l=2.8
X1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
.ends
