ota open-loop gain, unity-gain frequency and phase margin with the applied load, driven at each input

.include build/views/ota/ota.params.spice

* iteration limits at ngspice's defaults
.options itl1=100 itl2=50

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0

* two copies of the amplifier in one linear run, each with its own bias and dc feedback: xdut is driven at INP
* with INN held, and xdut_inn at INN with INP held, which is the loop that the integrator's feedback closes;
* vdrive's minus end is INN, so that a = v(out) / (v(inp) - v(inn)) is v(out_inn) as it is v(out). The two differ
* in the extracted netlist because a single-ended drive also moves the common mode, and with it tail and its
* capacitance to VSS
vinp inp 0 {vicm} ac 1
vinp_inn inp_inn 0 {vicm}

* ibias from a pfet mirror, as in the op bench
iref nref 0 {ibias}
xmirror_in nref nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out ibias nref vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
iref_inn nref_inn 0 {ibias}
xmirror_in_inn nref_inn nref_inn vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xmirror_out_inn ibias_inn nref_inn vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* dc feedback through a low-pass far below 1 Hz, shifted so that out rests at vdd/2
rfeedback out lowpass 1g
cfeedback lowpass 0 1
vshift lowpass inn {vdd/2-vicm}
cload out 0 {cl_pf*1p}
rfeedback_inn out_inn lowpass_inn 1g
cfeedback_inn lowpass_inn 0 1
vshift_inn lowpass_inn held_inn {vdd/2-vicm}
vdrive held_inn inn_inn dc 0 ac 1
cload_inn out_inn 0 {cl_pf*1p}

xdut vdd 0 inp inn out ibias pd ota
xdut_inn vdd 0 inp_inn inn_inn out_inn ibias_inn pd ota

.control
set num_threads=1
ac dec 40 1 1g
let logf = ln(real(frequency))
let points = length(logf)
let cl_pf = @cload[capacitance] * 1e12

* ugf is the first 0 dB crossing and the margin the least at any downward crossing, so that peaking back
* above 0 dB is judged; a gain that never crosses, or is above 0 dB at the sweep's end, leaves pm at 0
let drive = 0
foreach node out out_inn
  let gain = vdb($node)
  let phase = cph(v($node)) * 180 / pi
  let ugf = 0
  let pm = 0
  let crossings = 0
  let k = 1
  while k < points
    if gain[k] < 0
      if gain[k-1] >= 0
        let t = gain[k-1] / (gain[k-1] - gain[k])
        let margin = 180 + phase[k-1] + t * (phase[k] - phase[k-1])
        if crossings eq 0
          let ugf = exp(logf[k-1] + t * (logf[k] - logf[k-1])) / 1e6
          let pm = margin
        end
        if margin < pm
          let pm = margin
        end
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end
  if gain[points-1] >= 0
    let pm = 0
  end
  * the gain and unity-gain frequency are the INP drive's; the INN drive gives its phase margin. A run whose
  * output has no operating point leaves gain_db unset, so that it is not printed
  if drive eq 0
    let gain_db = gain[0]
    let ugf_mhz = ugf
    let pm_deg = pm
  else
    let pm_inn_deg = pm
  end
  let drive = drive + 1
end

print gain_db
print ugf_mhz
print pm_deg
print pm_inn_deg
print cl_pf
.endc

.end
