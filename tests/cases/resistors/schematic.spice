* schematic with one poly resistor to the substrate
.subckt part a b VSS
Xm1 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
Xrz a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.8
.ends part
