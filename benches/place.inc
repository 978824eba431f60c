* Step placement for the compression and load-pull control blocks
*
* The deck names the EMF's return gin and the load's return gout, and sets
* the variable schedule to the file to write before it includes this.

* small-signal gain: Vac drives 1 V of EMF, an available power of 1/(8 rsource)
ac lin 1 $&freq $&freq
let gain_ac_db = 10*log10(4*rsource*mag(v(rfout) - v(gout))^2/rload)
print gain_ac_db
set gain_ac = "$&gain_ac_db"

* probe: eight steps of probe_cycles whose output at the small-signal gain
* would be probe_low to probe_low + 7*probe_spacing dBm, which spans every
* corner's output P1dB with room on both sides; the fundamental is read over
* the last probe_window cycles of each step, on the uniform time grid of
* linearize (tmax is a whole fraction of a cycle)
set probe_cycles = 24
set probe_window = 8
set probe_low = 1
set probe_spacing = 3
set step_cycles = "$&cycles"
alterparam cycles = $probe_cycles
let k = 1
while k le 8
  let p = $probe_low + (k - 1)*$probe_spacing - ($gain_ac)
  alterparam p$&k = $&p
  let k = k + 1
end
reset
save v(emf) v(gin) v(rfout) v(gout)
tran $&tmax $&tstop 0 $&tmax
linearize v(emf) v(gin) v(rfout) v(gout)

let points = floor(1/(freq*tmax) + 0.5)
let wt = 2*pi*freq*time
let ve = v(emf) - v(gin)
let vo = v(rfout) - v(gout)
let ve_cos = ve*cos(wt)
let ve_sin = ve*sin(wt)
let vo_cos = vo*cos(wt)
let vo_sin = vo*sin(wt)
let probe_pin = vector(8)
let probe_ratio = vector(8)
let k = 0
while k lt 8
  let last = (k + 1)*$probe_cycles*points - 1
  let first = last + 1 - $probe_window*points
  let emf_peak = 2*sqrt(mean(ve_cos[first,last])^2 + mean(ve_sin[first,last])^2)
  let out_peak = 2*sqrt(mean(vo_cos[first,last])^2 + mean(vo_sin[first,last])^2)
  let probe_pin[k] = emf_peak^2/(8*rsource)
  let probe_ratio[k] = out_peak^2/(2*rload)/probe_pin[k]/10^(($gain_ac)/10)
  let probe_step = k + 1
  let probe_dbm = 10*log10(probe_pin[k]/1e-3)
  let probe_db = 10*log10(probe_ratio[k])
  echo "probe step $&probe_step: $&probe_dbm dBm available, gain $&probe_db dB from small-signal"
  let k = k + 1
end

* input P1dB: the linear gain ratio interpolated against input power (W)
* between the two probe steps around 1 dB of compression; a probe that
* never compresses, or starts compressed, places the steps at its end and
* leaves compression.tcl to refuse what they give
let limit = 10^(-0.1)
let k = 0
while k lt 8
  if probe_ratio[k] < limit
    break
  end
  let k = k + 1
end
if k eq 0
  echo "probe: compressed by 1 dB already at its lowest step"
  let ip1db_w = probe_pin[0]
else
  if k eq 8
    echo "probe: not compressed by 1 dB at its highest step"
    let ip1db_w = probe_pin[7]
  else
    let ip1db_w = probe_pin[k-1] + (limit - probe_ratio[k-1])*(probe_pin[k] - probe_pin[k-1])/(probe_ratio[k] - probe_ratio[k-1])
  end
end
let ip1db_probe_dbm = 10*log10(ip1db_w/1e-3)
print ip1db_probe_dbm

* top: where the probe's gain has fallen top_depth dB, interpolated in dB
* between probe steps (or, past the probe's end, taken as falling 1 dB for
* each dB of drive), and at least 7 dB above the input P1dB; the probe reads
* a little more compression than the longer steps, so 6 dB on the probe
* leaves the top step 5 dB or more into compression
set top_depth = 6
let probe_pin_dbm = 10*log10(probe_pin/1e-3)
let probe_depth = -10*log10(probe_ratio)
let k = 0
while k lt 8
  if probe_depth[k] ge $top_depth
    break
  end
  let k = k + 1
end
if k eq 0
  let top_dbm = probe_pin_dbm[0]
else
  if k eq 8
    let top_dbm = probe_pin_dbm[7] + $top_depth - probe_depth[7]
  else
    let top_dbm = probe_pin_dbm[k-1] + ($top_depth - probe_depth[k-1])*(probe_pin_dbm[k] - probe_pin_dbm[k-1])/(probe_depth[k] - probe_depth[k-1])
  end
end
if top_dbm lt ip1db_probe_dbm + 7
  let top_dbm = ip1db_probe_dbm + 7
end
print top_dbm

* steps: the lowest 20 dB below the input P1dB for the small-signal gain,
* four 1 dB apart around it, one below those, one halfway from them to the
* top, and the top
let levels = vector(8)
let levels[0] = ip1db_probe_dbm - 20
let levels[1] = ip1db_probe_dbm - 4
let levels[2] = ip1db_probe_dbm - 1.5
let levels[3] = ip1db_probe_dbm - 0.5
let levels[4] = ip1db_probe_dbm + 0.5
let levels[5] = ip1db_probe_dbm + 1.5
let levels[6] = (ip1db_probe_dbm + 1.5 + top_dbm)/2
let levels[7] = top_dbm
alterparam cycles = $step_cycles
let k = 1
while k le 8
  let p = floor(100*levels[k-1] + 0.5)/100
  alterparam p$&k = $&p
  let k = k + 1
end
reset

* the schedule, as the circuit now holds it
echo "freq $&freq" > $schedule
echo "cycles $&cycles" >> $schedule
echo "window $&window" >> $schedule
echo "steps 8" >> $schedule
echo "start 0" >> $schedule
echo "rsource $&rsource" >> $schedule
echo "rload $&rload" >> $schedule
echo "step 1 $&p1" >> $schedule
echo "step 2 $&p2" >> $schedule
echo "step 3 $&p3" >> $schedule
echo "step 4 $&p4" >> $schedule
echo "step 5 $&p5" >> $schedule
echo "step 6 $&p6" >> $schedule
echo "step 7 $&p7" >> $schedule
echo "step 8 $&p8" >> $schedule
