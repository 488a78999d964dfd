rc low-pass, tran with a start and no largest step
.options itl1=100 itl2=50 itl4=10
.param stop=2u
.csparam stop_time={stop}
v1 in 0 pulse(0 1 0 1n 1n 1u 2u) ac 1
r1 in out 1k
c1 out 0 1p

.control
tran 1n 2u 0
.endc
.end
