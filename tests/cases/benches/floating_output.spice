.subckt ota VDD VSS INP INN OUT IBIAS PD
emid mid VSS VDD VSS 0.5

* first pole
gfirst mid first INP INN {model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {model_cfirst}

* the buffer is left out, so nothing drives OUT and the ac bench has no operating point there
rbias IBIAS VSS 10k
.ends
