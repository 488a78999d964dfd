* the pseudo-differential integrator of loop.sp and loop_ideal.sp, without its amplifiers

.param clocks=64
.param max_step=2n reltol=1e-5

.csparam stop_time={(clocks+1)*period}
.csparam max_step={max_step}
.csparam reltol={reltol}

vsupply vdd 0 {vdd}
vmiddle middle 0 {vdd/2}
vcommon vcm 0 {vicm}
vnext next 0 {vicm}

* clocks, phase 1 starting at 0
vph1 ph1 0 pulse(0 {vdd} 0 {edge} {edge} {window} {period})
vph1b ph1b 0 pulse({vdd} 0 0 {edge} {edge} {window} {period})
vph2 ph2 0 pulse(0 {vdd} {period/2} {edge} {edge} {window} {period})
vph2b ph2b 0 pulse({vdd} 0 {period/2} {edge} {edge} {window} {period})

* input alternating by full_scale/2 differential every clock, moving in the gap before phase 1. The preset clock
* holds the negative value, so that the first counted clock samples the positive one.
.param input_delay={period-(gap+edge)/2}
vin_a source_a 0 pulse({vdd/2-full_scale/4} {vdd/2+full_scale/4} {input_delay} {edge} {edge} {period-edge} {2*period})
vin_b source_b 0 pulse({vdd/2+full_scale/4} {vdd/2-full_scale/4} {input_delay} {edge} {edge} {period-edge} {2*period})
rsource_a source_a in_a {source_ohm}
rsource_b source_b in_b {source_ohm}

* preset, out at vdd/2 and inn at vicm until phase 2 of the first clock has ended
vpreset preset 0 pwl(0 1 {period-gap} 1 {period-gap+edge} 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
spreset_out_a out_a middle preset 0 preset_switch
spreset_out_b out_b middle preset 0 preset_switch
spreset_inn_a inn_a vcm preset 0 preset_switch
spreset_inn_b inn_b vcm preset 0 preset_switch

* integrating capacitors, top plate at the virtual ground
xci_a inn_a out_a sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xci_b inn_b out_b sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
cwiring_a inn_a 0 {wiring_pf*1p}
cwiring_b inn_b 0 {wiring_pf*1p}

* input branches
xinput_a in_a inn_a vcm ph1 ph2 ph2b vdd 0 src_branch
xinput_b in_b inn_b vcm ph1 ph2 ph2b vdd 0 src_branch

* the next stage's branches, sampling in our phase 2 and resetting in our phase 1
xload_a out_a next vcm ph2 ph1 ph1b vdd 0 src_branch
xload_b out_b next vcm ph2 ph1 ph1b vdd 0 src_branch

* every top plate floats at t = 0, when no switch is on yet, and the operating point put a bottom plate of the
* load far outside the supplies at ss_cold, so the branches' nodes start from the values that their sources set
.ic v(xinput_a.top)={vicm} v(xinput_b.top)={vicm} v(xload_a.top)={vicm} v(xload_b.top)={vicm}
.ic v(xinput_a.xn)={vdd/2-full_scale/4} v(xinput_a.xp)={vdd/2-full_scale/4}
.ic v(xinput_b.xn)={vdd/2+full_scale/4} v(xinput_b.xp)={vdd/2+full_scale/4}
.ic v(xload_a.xn)={vdd/2} v(xload_a.xp)={vdd/2} v(xload_b.xn)={vdd/2} v(xload_b.xp)={vdd/2}

