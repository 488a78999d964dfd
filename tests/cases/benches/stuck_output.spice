.subckt ota VDD VSS INP INN OUT IBIAS PD
* OUT is held at VDD whatever the inputs
estuck OUT VSS VDD VSS 1
rbias IBIAS VSS 10k
.ends
