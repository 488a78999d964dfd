* written for tests/test_loop.py, with a window 1 ns too long for half the period
.param period=325.521n gap=5n edge=3n window=152.760n
.param source_ohm=100 full_scale=1.6 cs_pf=1.0 ci_pf=2.0 ci_side=31.5 wiring_pf=0.05
