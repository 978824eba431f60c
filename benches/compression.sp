* Shurra compression at 60 GHz: eight available-power steps of 40 cycles from
* a 50 ohm EMF, placed around this corner's own input P1dB

.include env.inc

.param rsource=50
.param rload=50
.csparam prated=prated
.include steps.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
Vsupply supply 0 {vdd}
* the EMF returns to the input pad's ground as the load does to the output pad's
Xsource emf rfin gin stepped_source
Rload rfout gout {rload}

.control
set num_threads=1
set numdgt=10

* small-signal gain, a probe for this corner's input P1dB, the eight steps
* placed around it and their schedule
set schedule = "compression.schedule"
.include place.inc
echo "rated $&prated" >> $schedule

.include stages.inc
save v(emf) v(gin) v(rfout) v(gout) v(supply) i(vsupply)
foreach s $stage_list
  set cascode = xdut.xcore.xcore.xstage$s[0]$sep[0]xcascode$sep[0]
  save v($device_grounds[$s]) v(xdut.b$s[0]) v(xdut.c$s[0]) v($cascode[0]mid) v($cascode[0]casb)
end
tran $&tmax $&tstop 0 $&tmax

* HBT stress waveforms, per stage
set stress = ( )
foreach s $stage_list
  set cascode = xdut.xcore.xcore.xstage$s[0]$sep[0]xcascode$sep[0]
  let vce_q1_s$s[0] = v($cascode[0]mid) - v($device_grounds[$s])
  let vcb_q1_s$s[0] = v($cascode[0]mid) - v(xdut.b$s[0])
  let vce_q2_s$s[0] = v(xdut.c$s[0]) - v($cascode[0]mid)
  let vcb_q2_s$s[0] = v(xdut.c$s[0]) - v($cascode[0]casb)
  set stress = ( $stress vce_q1_s$s[0] vcb_q1_s$s[0] vce_q2_s$s[0] vcb_q2_s$s[0] )
end

set filetype=binary
let vemf = v(emf) - v(gin)
let vout = v(rfout) - v(gout)
write compression.raw vemf vout v(supply) i(vsupply) $stress
.endc
.end
