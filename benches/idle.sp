* Shurra idle power: VCC and IREF ramped from zero, no drive

.include env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
* 100 ns ramps: slow against every bias time constant, fast against the run
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env ramp=100n
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsource rfin gin 50
Rload rfout gout 50

* Rdamp's resistance at this corner, for Q2's base current
Xrdamp_twin rtwin rdamp_twin

.control
set numdgt=10
.include stages.inc
save supply i(vsupply) rtwin
foreach s $stage_list
  set stage = xdut.xcore.xcore.xstage$s[0]$sep[0]
  set cascode = $stage[0]xcascode$sep[0]
  save l.xdut.$collector_coils[$s].lcoil#branch
  save $cascode[0]mid $cascode[0]ba $cascode[0]bh $cascode[0]casb $stage[0]cas
end
tran 1n 400n
let rdamp = v(rtwin)[0]/1m

let p_vcc = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_vcc from=300n to=400n

* per stage: its current, read in the collector coil (the branch current
* runs from the collector end, hence the sign), Q1's collector-base voltage,
* the lower of its two end devices, and Q2's base current
foreach s $stage_list
  set stage = xdut.xcore.xcore.xstage$s[0]$sep[0]
  set cascode = $stage[0]xcascode$sep[0]
  let i$s[0] = -l.xdut.$collector_coils[$s].lcoil#branch*1000
  meas tran stage$s[0]_ma avg i$s[0] from=300n to=400n
  let vcb_a = v($cascode[0]mid) - v($cascode[0]ba)
  let vcb_b = v($cascode[0]mid) - v($cascode[0]bh)
  let ib_q2 = (v($stage[0]cas) - v($cascode[0]casb))/rdamp*1e6
  meas tran vcb_a$s[0] avg vcb_a from=300n to=400n
  meas tran vcb_b$s[0] avg vcb_b from=300n to=400n
  meas tran stage$s[0]_q2_ib_ua avg ib_q2 from=300n to=400n
  let stage$s[0]_q1_vcb_v = min(vcb_a$s[0], vcb_b$s[0])
  print stage$s[0]_q1_vcb_v
end
* from stage 1's figure, so a run that measured no stage prints nothing
let q1_vcb_min_v = stage1_q1_vcb_v
foreach s $stage_list
  let q1_vcb_min_v = min(q1_vcb_min_v, stage$s[0]_q1_vcb_v)
end
print q1_vcb_min_v

* Turn-on: from the end of the ramps to the last time a stage current lies
* more than 2 % from its settled value. Three stages each 2 % off move the
* gain by about 0.5 dB.
let ramp_end = 100n
let settled_at = ramp_end
foreach s $stage_list
  let k = 0
  while k lt length(time)
    if time[k] gt ramp_end
      if abs(i$s[0][k] - stage$s[0]_ma) gt 0.02*stage$s[0]_ma
        let settled_at = max(settled_at, time[k])
      end
    end
    let k = k + 1
  end
end
* a stage still moving at 300 ns leaves no settled value to read
if settled_at lt 290n
  let turnon_ns = (settled_at - ramp_end)*1e9
  print turnon_ns
else
  echo "error: a stage current still moves after 290 ns; no turn-on time"
end
.endc
.end
