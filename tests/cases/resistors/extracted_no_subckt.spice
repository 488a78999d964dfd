* not a netlist
X1 b a VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
