* OUT held at VDD whatever the inputs
.subckt ota VDD VSS INP INN OUT IBIAS PD
estuck OUT VSS VDD VSS 1
rbias IBIAS VSS 10k
.ends
