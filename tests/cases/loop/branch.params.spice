* written for tests/test_loop.py, in the form that rowgm integrator writes
.param period=325.521n gap=5n edge=3n window=151.760n
.param source_ohm=100 full_scale=1.6 cs_pf=1.0 ci_pf=2.0 ci_side=31.5 wiring_pf=0.05
