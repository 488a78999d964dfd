* two-pole amplifier for the ac bench, set by model_gain, model_pole_hz and model_rout
* the second pole is model_rout against the bench's own load, and the output rests at vdd/2
.subckt ota VDD VSS INP INN OUT IBIAS PD
emid mid VSS VDD VSS 0.5
gfirst mid first INP INN {model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {1/(2*pi*model_pole_hz*1meg)}
ebuffer drive VSS first VSS 1
rout drive OUT {model_rout}
rbias IBIAS VSS 10k
.ends
