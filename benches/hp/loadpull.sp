* Shurra high-power variant load-pull: each half of the output pair at once,
* output power and 1 dB compression against the load at its Q2's collector.
* Run at slow_cold (make loadpull VARIANT=hp). Stages 1 and 2 sit idle on
* ideal feeds; each half is driven from its own EMF behind rsource through
* an ideal 40 pH coil, as stage 3 of the base variant is. Each collector sees
* an ideal 191 pH coil to its vccd, which resonates the schematic collector
* node (34.8 fF at idle, tt, from a scratch AC deck) and the port-to-coil wire
* at 60 GHz, in parallel with the swept load.
* Both halves take the steps that benches/place.inc places for the first;
* each half's rawfiles and schedules go to half3/ and half4/ of the run
* folder, named as scripts/loadpull.tcl reads them.

* for cwire, the port-to-coil wire of the top level
.include ../../netlist/shurra_hp.spice

.param rsource=10
.param rload=38
.param ltank=191p
.include ../steps.inc
.include ../env.inc

Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 b4 c4 bias4 vccd4 supply iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core_hp_wired
Xreturns vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub core_returns
Vsupply supply 0 {vdd}
Xiref iref iref_source

* stages 1 and 2 idle
Lb1 b1 bias1 10n
Lc1 c1 vccd1 10n
Lb2 b2 bias2 10n
Lc2 c2 vccd2 10n

* first half; the EMF returns to the core's ground, which gin names here
* as in the compression bench, for benches/place.inc
Xsource emf rfin gin stepped_source
Vgin gin 0 0
Lb3 b3 bias3 10n
Xw3b b3 0 cparasitic c={cwire}
Cin b3 drive 10p
Ltune_in drive rfin 40p
Lt c3 vccd3 {ltank}
Xw3c c3 0 cparasitic c={cwire}
Cout c3 rfout 10p
Rload rfout gout {rload}
Vgout gout 0 0

* second half, the same
Xsource4 emf4 rfin4 0 stepped_source
Lb4 b4 bias4 10n
Xw4b b4 0 cparasitic c={cwire}
Cin4 b4 drive4 10p
Ltune_in4 drive4 rfin4 40p
Lt4 c4 vccd4 {ltank}
Xw4c c4 0 cparasitic c={cwire}
Cout4 c4 rfout4 10p
Rload4 rfout4 0 {rload}

.control
set num_threads=1
set numdgt=10
shell mkdir -p half3 half4
foreach rl 22 26 30 34 38 46 54
  alterparam rload = $rl
  reset
  echo "load $rl ohm"
  set schedule = "loadpull_schedule_$rl"
  .include ../place.inc
  shell cp $schedule half3/$schedule
  shell cp $schedule half4/$schedule
  save v(emf) v(gin) v(rfout) v(gout) v(emf4) v(rfout4) v(supply) i(vsupply)
  tran $&tmax $&tstop 0 $&tmax
  set filetype=binary
  let vemf = v(emf) - v(gin)
  let vout = v(rfout) - v(gout)
  write half3/loadpull_raw_$rl vemf vout v(supply) i(vsupply)
  let vemf = v(emf4)
  let vout = v(rfout4)
  write half4/loadpull_raw_$rl vemf vout v(supply) i(vsupply)
  destroy all
end
.endc
.end
