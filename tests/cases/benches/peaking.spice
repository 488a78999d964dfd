* first pole as in two_pole.spice, then a series resonance with the bench's load that rises back above 0 dB
.subckt ota VDD VSS INP INN OUT IBIAS PD
emid mid VSS VDD VSS 0.5

gfirst mid first INP INN {model_gain/1meg}
rfirst first mid 1meg
cfirst first mid {model_cfirst}

ebuffer drive VSS first VSS 1
rres drive tank {model_rres}
lres tank OUT {model_lres}

rbias IBIAS VSS 10k
.ends
