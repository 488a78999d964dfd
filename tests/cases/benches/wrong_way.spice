* output ramps of 20 V/us on its own: after the first edge down, up and down through the midpoint, after the second
* edge up and down; the first crossing after each edge goes the wrong way
.subckt ota VDD VSS INP INN OUT IBIAS PD
vramps OUT VSS pwl(0 0.95
+ {first_edge+100n} 0.95 {first_edge+135n} 0.25
+ {first_edge+250n} 0.25 {first_edge+285n} 0.95
+ {first_edge+400n} 0.95 {first_edge+435n} 0.25
+ {first_edge+hold+100n} 0.25 {first_edge+hold+135n} 0.95
+ {first_edge+hold+250n} 0.95 {first_edge+hold+285n} 0.25)
rbias IBIAS VSS 10k
.ends
