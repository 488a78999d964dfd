* extracted, the two lengths listed in the other order
.subckt part a b VSS
X0 b a VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.6
X1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
.ends
