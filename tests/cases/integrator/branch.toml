# hand-written [prediction] tables in the form of rowgm integrator's branch.toml, for the reader and comparison tests.
# The figures are a hand calculation for an earlier stand-in branch (2 R1 of res_xhigh_po_1p41 at 14 um, Cs of two
# 15.66 um MIMs, 10 nfet and 60 pfet reset fingers, 8 top-plate fingers): equation (1) on the tables' triode currents,
# and a two-node phase 1 network with the switches' drain capacitances.

[prediction.tt]
vdd = 1.2
vin_high = 1
vin_low = 0.2
r_half_ohm = 20728.08
cs_pf = 0.9998487
ron_n_ohm = 126.6834
ron_p_ohm = 125.6921
ron_sample_ohm = 1514.033
tau_ns = 12.11582
residue = 3.637297e-06
vx_n_high = 0.006074556
vx_n_low = 0.001208234
vx_p_high = 1.198798
vx_p_low = 1.193973
gain_error_n = 0.003037278
gain_error_p = 0.003013655
gain_error_difference = 1.979077e-05

[prediction.ss]
vdd = 1.14
vin_high = 0.97
vin_low = 0.17
r_half_ohm = 23822.91
cs_pf = 1.128314
ron_n_ohm = 199.4936
ron_p_ohm = 168.2976
ron_sample_ohm = 6246.759
tau_ns = 20.74528
residue = 0.0006667325
vx_n_high = 0.008055349
vx_n_low = 0.001400907
vx_p_high = 1.138812
vx_p_low = 1.133195
gain_error_n = 0.004152242
gain_error_p = 0.003507485
gain_error_difference = 0.0006352006

[prediction.ss_cold]
vdd = 1.14
vin_high = 0.97
vin_low = 0.17
r_half_ohm = 23829.9
cs_pf = 1.128314
ron_n_ohm = 137.8
ron_p_ohm = 156.7944
ron_sample_ohm = 54812.65
tau_ns = 75.78891
residue = 0.1346621
vx_n_high = 0.005576922
vx_n_low = 0.0009704293
vx_p_high = 1.138894
vx_p_low = 1.133659
gain_error_n = 0.002874702
gain_error_p = 0.003268362
gain_error_difference = 0.0003958063

[prediction.ff]
vdd = 1.26
vin_high = 1.03
vin_low = 0.23
r_half_ohm = 17619.16
cs_pf = 0.8791848
ron_n_ohm = 79.31562
ron_p_ohm = 91.37452
ron_sample_ohm = 474.0614
tau_ns = 8.369926
residue = 1.336196e-08
vx_n_high = 0.004615939
vx_n_low = 0.001026646
vx_p_high = 1.258816
vx_p_low = 1.254686
gain_error_n = 0.002240747
gain_error_p = 0.002579666
gain_error_difference = 0.0003401686

