rc low-pass, analyses on dot lines and limits on a continued line
.param step=1n
.options reltol=1e-4 itl1=100
+ itl2=50 itl4=10
v1 in 0 pulse(0 1 0 1n 1n 1u 2u) ac 1
r1 in out 1k
c1 out 0 1p

.dc v1 0 1 0.1
.save v(out)
.tran {step} {2000*step} 0 {step}
.control
run
print v(out)[0]
.endc
.end
