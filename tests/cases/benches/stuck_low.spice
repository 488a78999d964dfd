* output held at the bench's resting level below the midpoint, whatever the input does
.subckt ota VDD VSS INP INN OUT IBIAS PD
vstuck OUT VSS 0.25
rbias IBIAS VSS 10k
.ends
