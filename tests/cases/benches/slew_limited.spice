* a large transconductance clamped between -ifall and +irise into 1 pF, so that the output ramps at irise/C and ifall/C
.subckt ota VDD VSS INP INN OUT IBIAS PD
bslew VSS node i = min(max(1m * v(INP, INN), -{model_ifall}), {model_irise})
cnode node VSS 1p
ebuffer OUT VSS node VSS 1
rbias IBIAS VSS 10k
.ends
