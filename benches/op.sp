ota quiescent and power-down current, follower at vicm

.include build/views/ota/ota.params.spice
.param pd_level=0

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 {pd_level*vdd}
vinp inp 0 {vicm}

* ibias from a pfet mirror, so that power-down can open it
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out nbias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
vibias nbias ibias 0

xdut vdd 0 inp out out ibias pd ota

.control
set num_threads=1
op
let iq_ua = (-i(vsupply) + i(vibias)) * 1e6
print iq_ua

alterparam pd_level=1
reset
op
let ipd_ua = (-i(vsupply) + i(vibias)) * 1e6
print ipd_ua
.endc

.end
