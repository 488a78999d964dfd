* extracted, the resistor at another width
.subckt part a b VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 b a VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.8
C0 a VSS 1.2e-15
.ends
