ota slew rate, inverting integrator stepping its output 0.7 V up and back down

.include build/views/ota/ota.params.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50 itl4=10

* each level is held for about twice the output's settling time at ss_cold
.param first_edge=50n hold=0.5u edge=1n
.csparam first_edge={first_edge}
.csparam second_edge={first_edge+hold}
.csparam stop_time={first_edge+2*hold}

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vinp inp 0 {vicm}

* ibias from a pfet mirror, as in the op bench
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out ibias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* the input falls by 0.7 V times ci/cs and rises back, so that out steps 0.7 V up and then down
vstep step 0 pwl(0 0 {first_edge} 0 {first_edge+edge} {-0.7*ci_pf/cs_pf}
+ {first_edge+hold} {-0.7*ci_pf/cs_pf} {first_edge+hold+edge} 0)
* the integrator's network, and on out the applied load less the network's own term
cs step inn {cs_pf*1p}
ci out inn {ci_pf*1p}
cp inn 0 {cp_rest_pf*1p}
cload out 0 {slew_load_pf*1p}

* dc feedback from a copy of out, shifted so that out rests at vdd/2 - 0.35 V with inn at vicm. With ci it has a time
* constant of 2 ms, so it moves out by under 1 mV in the run and does not hold inn through the step.
ecopy copy 0 out 0 1
vshift copy shifted {vdd/2-0.35-vicm}
rhold shifted inn 1g

xdut vdd 0 inp inn out ibias pd ota

.control
set num_threads=1
save out vdd
tran 1n $&stop_time 0 1n
linearize out vdd

* slope at the first crossing of vdd/2 after each edge, interpolated between points. An edge whose output never
* crosses, or first crosses the wrong way, reads 0.
let middle = v(vdd)[0] / 2
let below = v(out) lt middle
let slope = deriv(v(out))
let points = length(time)
let sr_rise_vus = 0
let sr_fall_vus = 0
let rise_seen = 0
let fall_seen = 0
let k = 1
while k < points
  if below[k] ne below[k-1]
    let fraction = (middle - v(out)[k-1]) / (v(out)[k] - v(out)[k-1])
    let crossing = time[k-1] + fraction * (time[k] - time[k-1])
    let rate_vus = (slope[k-1] + fraction * (slope[k] - slope[k-1])) / 1e6
    if (crossing >= first_edge) and (crossing < second_edge) and (rise_seen eq 0)
      let rise_seen = 1
      if rate_vus > 0
        let sr_rise_vus = rate_vus
      end
    end
    if (crossing >= second_edge) and (fall_seen eq 0)
      let fall_seen = 1
      if rate_vus < 0
        let sr_fall_vus = -rate_vus
      end
    end
  end
  let k = k + 1
end

let sr_vus = sr_rise_vus
if sr_fall_vus < sr_vus
  let sr_vus = sr_fall_vus
end

print sr_rise_vus
print sr_fall_vus
print sr_vus
.endc

.end
