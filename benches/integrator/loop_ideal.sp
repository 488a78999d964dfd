integrator loop with ideal amplifiers, the reference for loop.sp

.include build/views/ota/ota.params.spice
.include build/views/integrator/branch.params.spice
.include build/views/integrator/branch.spice
.include benches/integrator/integrator.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50 itl4=10

* ngspice-45 stops at .if in a deck that loads the kit's models, so the ideal form is its own deck
.param gain=1e6
eamp_a out_a middle vcm inn_a {gain}
eamp_b out_b middle vcm inn_b {gain}

.control
set num_threads=1
set filetype=binary
option reltol=$&reltol
save out_a out_b inn_a inn_b
tran 1n $&stop_time 0 $&max_step
write loop.raw out_a out_b inn_a inn_b
.endc

.end
