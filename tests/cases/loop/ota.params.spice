* written for tests/test_loop.py, in the form that rowgm views writes
.param vicm=0.45
.param ibias=5u
