* Shurra stage 3 load-pull: output power and 1 dB compression against the load
* at Q2's collector. Run at slow_cold, where headroom sets the output P1dB
* (make loadpull). Stages 1 and 2 sit idle with their coils replaced by
* ideal feeds; stage 3 is driven from an EMF behind 10 ohm through an ideal
* 40 pH coil that cancels most of its input reactance. Its collector sees an
* ideal 135 pH coil, which resonates Q2's collector and its 8 fF wire at 60 GHz,
* in parallel with the swept load resistor. Ideal elements keep the coils' loss
* out of the device's load-pull; the output network's loss comes on top.
* The rawfiles are loadpull_raw_<load>, one for each load in the foreach below.

.param rload=38
.param rsource=10
* pref is the expected input P1dB (dBm); the control block sets it per load
.param pref=-10
.include steps.inc

Xcore b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref 0 pa_core
Vcc vcc 0 {vdd}
Iref iref 0 100u
Rref iref 0 10meg

* stages 1 and 2 idle
Lb1 b1 bias1 10n
Lc1 c1 vccd1 10n
Lb2 b2 bias2 10n
Lc2 c2 vccd2 10n

* stage 3 input
Lb3 b3 bias3 10n
* same 8 fF wire estimate as the top level
Cw3b b3 0 8f
Cin b3 drive 10p
Ltune_in drive rfin 40p

* stage 3 load
Lt c3 vccd3 135p
Cw3c c3 0 8f
Cout c3 rfout 10p
Rload rfout 0 {rload}

.control
set numdgt=10
let op1db_expected = 8
foreach rl 30 38 46 54 62 70 80
  alterparam rload = $rl
  reset
  ac lin 1 60g 60g
  * available power from the 10 ohm source is emf^2/80, hence 40 = 4 x rsource
  let gain_ac_db = 10*log10(40*mag(v(rfout))^2/$rl)
  let pref_new = op1db_expected - gain_ac_db + 1
  echo "load $rl ohm: small-signal gain $&gain_ac_db dB"
  alterparam pref = $&pref_new
  reset
  save v(emf) v(rfout) v(vcc) i(vcc)
  tran 0.26p 5.3334n 0 0.26p
  set filetype=binary
  write loadpull_raw_$rl v(emf) v(rfout) v(vcc) i(vcc)
  destroy all
end
.endc
.end
