sampling noise of one split switched-RC branch at its phase 1 window end
.include build/views/ota/ota.params.spice
.include build/views/integrator/branch.params.spice
.include build/integrator/noise/branch.noisy.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50 itl4=10

vsupply vdd 0 {vdd}
vg vg 0 {vicm}
vcm vcm 0 {vicm}

* clocks
vph1 ph1 0 pulse(0 {vdd} 0 {edge} {edge} {window} {period})
vph2 ph2 0 pulse(0 {vdd} {period/2} {edge} {edge} {window} {period})
vph2b ph2b 0 pulse({vdd} 0 {period/2} {edge} {edge} {window} {period})

* input at mid-supply through the source resistance and its noise
vin source 0 {vdd/2}
vnoise_source source source_noisy dc 0 trrandom(2 {noise_step} 0 {noise_scale*source_sigma} 0)
rsource source_noisy in {source_ohm}

x in vg vcm ph1 ph2 ph2b vdd 0 src_branch_noisy

.tran {noise_step} {clocks*period} 0 {noise_step}
.save v(x.xn) v(x.xp) v(x.top)

.control
set filetype=binary
run
write sampling_noise.raw
.endc

.end
