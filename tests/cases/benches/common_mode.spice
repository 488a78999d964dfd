.subckt ota VDD VSS INP INN OUT IBIAS PD
* output rests at vdd/2
emid mid VSS VDD VSS 0.5

* first pole, driven by the difference and by model_share of the common mode, so that a drive at INP sees a gain
* of model_gain (1 + model_share / 2) and a drive at INN one of model_gain (1 - model_share / 2)
bcm cm VSS v = (v(INP) + v(INN)) / 2
gfirst mid first INP INN {model_gain/1meg}
gcommon mid first cm VSS {model_share*model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {model_cfirst}

* unity buffer, second pole with the bench's load
ebuffer drive VSS first VSS 1
rout drive OUT {model_rout}

rbias IBIAS VSS 10k
.ends
