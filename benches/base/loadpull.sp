* Shurra stage 3 load-pull: output power and 1 dB compression against the load
* at Q2's collector. Run at slow_cold, where headroom sets the output P1dB
* (make loadpull). Stages 1 and 2 sit idle with their coils replaced by
* ideal feeds; stage 3 is driven from an EMF behind rsource through an ideal
* 40 pH coil that cancels most of its input reactance. Its collector sees an
* ideal 118 pH coil, which resonates the extracted collector node (57.8 fF at
* idle, tt, from a scratch AC deck) and the port-to-coil wire (cwire, netlist/shurra.spice) at 60 GHz,
* in parallel with the swept load resistor.
* Ideal elements keep the coils' loss out of the device's load-pull; the
* output network's loss comes on top. For each load in the foreach below the
* deck writes loadpull_raw_<load> and its step schedule loadpull_schedule_<load>.

* for cwire, the port-to-coil wire of the top level
.include ../../netlist/shurra.spice

.param rsource=10
.param rload=38
.include ../steps.inc
.include ../env.inc

Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 supply iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core_wired
Xreturns vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub core_returns
Vsupply supply 0 {vdd}
Xiref iref iref_source

* stages 1 and 2 idle
Lb1 b1 bias1 10n
Lc1 c1 vccd1 10n
Lb2 b2 bias2 10n
Lc2 c2 vccd2 10n

* stage 3 input; the EMF returns to the core's ground, which gin names here
* as in the compression bench, for benches/place.inc
Xsource emf rfin gin stepped_source
Vgin gin 0 0
Lb3 b3 bias3 10n
Xw3b b3 0 cparasitic c={cwire}
Cin b3 drive 10p
Ltune_in drive rfin 40p

* stage 3 load, returned to the core's ground through gout
Lt c3 vccd3 118p
Xw3c c3 0 cparasitic c={cwire}
Cout c3 rfout 10p
Rload rfout gout {rload}
Vgout gout 0 0

.control
set num_threads=1
set numdgt=10
foreach rl 30 38 46 54 62 70 80
  alterparam rload = $rl
  reset
  echo "load $rl ohm"
  set schedule = "loadpull_schedule_$rl"
  .include ../place.inc
  save v(emf) v(gin) v(rfout) v(gout) v(supply) i(vsupply)
  tran $&tmax $&tstop 0 $&tmax
  let vemf = v(emf) - v(gin)
  let vout = v(rfout) - v(gout)
  set filetype=binary
  write loadpull_raw_$rl vemf vout v(supply) i(vsupply)
  destroy all
end
.endc
.end
