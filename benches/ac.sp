ota open-loop gain, unity-gain frequency and phase margin with the applied load

.include build/views/ota/ota.params.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vinp inp 0 {vicm} ac 1

* ibias from a pfet mirror, as in the op bench
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out ibias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* dc feedback through a low-pass far below 1 Hz, shifted so that out rests at vdd/2
rfeedback out lowpass 1g
cfeedback lowpass 0 1
vshift lowpass inn {vdd/2-vicm}
cload out 0 {cl_pf*1p}

xdut vdd 0 inp inn out ibias pd ota

.control
set num_threads=1
ac dec 40 1 1g
let gain = vdb(out)
let phase = cph(v(out)) * 180 / pi
let logf = ln(real(frequency))
let points = length(gain)
let gain_db = gain[0]
let cl_pf = @cload[capacitance] * 1e12

* ugf is the first 0 dB crossing and the margin the least at any downward crossing, so that peaking back
* above 0 dB is judged; a gain that never crosses, or is above 0 dB at the sweep's end, leaves pm at 0
let ugf_mhz = 0
let pm_deg = 0
let crossings = 0
let k = 1
while k < points
  if gain[k] < 0
    if gain[k-1] >= 0
      let t = gain[k-1] / (gain[k-1] - gain[k])
      let margin = 180 + phase[k-1] + t * (phase[k] - phase[k-1])
      if crossings eq 0
        let ugf_mhz = exp(logf[k-1] + t * (logf[k] - logf[k-1])) / 1e6
        let pm_deg = margin
      end
      if margin < pm_deg
        let pm_deg = margin
      end
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end
if gain[points-1] >= 0
  let pm_deg = 0
end

print gain_db
print ugf_mhz
print pm_deg
print cl_pf
.endc

.end
