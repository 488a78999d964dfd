* the two-pole amplifier with nothing driving OUT, so the ac bench cannot find an operating point
.subckt ota VDD VSS INP INN OUT IBIAS PD
emid mid VSS VDD VSS 0.5
gfirst mid first INP INN {model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {1/(2*pi*model_pole_hz*1meg)}
rbias IBIAS VSS 10k
.ends
