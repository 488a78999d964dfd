.subckt ota VDD VSS INP INN OUT IBIAS PD
* pin currents, the _off pair with PD high
bsupply VDD VSS i = v(PD, VSS) > v(VDD, VSS) / 2 ? {model_vdd_off} : {model_vdd_on}
bbias IBIAS VSS i = v(PD, VSS) > v(VDD, VSS) / 2 ? {model_ibias_off} : {model_ibias_on}

efollower OUT VSS INP VSS 1
.ends
