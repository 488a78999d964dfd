* extracted, the two resistors both over VSS
.subckt part a b VSS VDD
X0 b a VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
X1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
.ends
