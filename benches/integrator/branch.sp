src_branch transient, split switched-RC input branch at three DC inputs

.include build/views/integrator/branch.spice
.include build/views/integrator/branch.params.spice
.include build/views/ota/ota.params.spice

* clocks, hold_windows and max_step are set by rowgm branch. The residue at tt is near 1e-6 of the charge step, so
* the tolerances sit far below ngspice's defaults. Gear integration is used because the trapezoidal rule left the
* stiff parasitic modes ringing, which read ten times the settled residue at ff.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50 itl4=10

.param held={clocks*period}
.csparam stop_time={held+edge+hold_windows*window}
.csparam max_step={max_step}

vsupply vdd 0 {vdd}
vground vg 0 {vicm}
vcommon vcm 0 {vicm}

* the last phase 1 is held on for hold_windows windows, so that it ends at the settled charge
vph1 ph1 hold pulse(0 {vdd} 0 {edge} {edge} {window} {period} {clocks})
vhold hold 0 pwl(0 0 {held} 0 {held+edge} {vdd})
vph2 ph2 0 pulse(0 {vdd} {period/2} {edge} {edge} {window} {period} {clocks})
vph2b ph2b 0 pulse({vdd} 0 {period/2} {edge} {edge} {window} {period} {clocks})

* one branch at each input
vhigh drive_high 0 {vdd/2+full_scale/4}
rhigh drive_high in_high {source_ohm}
xhigh in_high vg vcm ph1 ph2 ph2b vdd 0 src_branch

vlow drive_low 0 {vdd/2-full_scale/4}
rlow drive_low in_low {source_ohm}
xlow in_low vg vcm ph1 ph2 ph2b vdd 0 src_branch

vmiddle drive_middle 0 {vdd/2}
rmiddle drive_middle in_middle {source_ohm}
xmiddle in_middle vg vcm ph1 ph2 ph2b vdd 0 src_branch

.control
set filetype=binary
tran $&max_step $&stop_time 0 $&max_step
write branch.raw v(vdd) v(ph1) v(ph2) v(vcm)
+ v(drive_high) v(in_high) v(xhigh.xn) v(xhigh.xp) v(xhigh.top)
+ v(drive_low) v(in_low) v(xlow.xn) v(xlow.xp) v(xlow.top)
+ v(drive_middle) v(in_middle) v(xmiddle.xn) v(xmiddle.xp) v(xmiddle.top)
.endc

.end
