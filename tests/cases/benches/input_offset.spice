.subckt ota VDD VSS INP INN OUT IBIAS PD
* output rests at vdd/2 without input
emid mid VSS VDD VSS 0.5

* the offset adds to INP, so a follower reads v(OUT) - v(INP) = model_offset less the finite gain's error
voffset shifted INP {model_offset}
eamp OUT mid shifted INN {model_gain}

rbias IBIAS VSS 10k
.ends
