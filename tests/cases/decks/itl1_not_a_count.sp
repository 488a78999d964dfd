rc low-pass, itl1 that is not a count
.options itl1=ten itl2=50
.param stop=2u
.csparam stop_time={stop}
v1 in 0 pulse(0 1 0 1n 1n 1u 2u) ac 1
r1 in out 1k
c1 out 0 1p

.control
op
.endc
.end
