ota input-referred offset, follower at vicm, one mismatch sample a run

.include build/views/ota/ota.params.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vinp inp 0 {vicm}

* ibias from a pfet mirror, as in the op bench
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out ibias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

xdut vdd 0 inp out out ibias pd ota

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc

.end
