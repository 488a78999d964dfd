integrator loop, pseudo-differential first integrator loaded by the next stage's input branch

.include build/views/ota/ota.params.spice
.include build/views/ota/ota.spice
.include build/views/integrator/branch.params.spice
.include build/views/integrator/branch.spice
.include benches/integrator/integrator.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50 itl4=10

* ibias from a pfet mirror, as in the op bench
vbench vbench 0 {vdd}
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_a ibias_a nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_b ibias_b nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

xamp_a vdd 0 vcm inn_a out_a ibias_a 0 ota
xamp_b vdd 0 vcm inn_b out_b ibias_b 0 ota

.control
set num_threads=1
set filetype=binary
option reltol=$&reltol
save out_a out_b inn_a inn_b
tran 1n $&stop_time 0 $&max_step
write loop.raw out_a out_b inn_a inn_b
.endc

.end
