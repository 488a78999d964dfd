.subckt ota VDD VSS INP INN OUT IBIAS PD
* output rests at vdd/2
emid mid VSS VDD VSS 0.5

* first pole
gfirst mid first INP INN {model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {model_cfirst}

* unity buffer, second pole with the bench's load
ebuffer drive VSS first VSS 1
rout drive OUT {model_rout}

rbias IBIAS VSS 10k
.ends
