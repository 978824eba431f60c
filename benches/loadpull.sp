* Shurra stage 3 load-pull: output power and 1 dB compression against the load
* at Q2's collector. Run at slow_cold, where headroom sets the output P1dB
* (make loadpull). Stages 1 and 2 sit idle with their coils replaced by
* ideal feeds; stage 3 is driven from an EMF behind 10 ohm through an ideal
* 40 pH coil that cancels most of its input reactance. Its collector sees an
* ideal 135 pH coil, which resonates Q2's collector and its 8 fF wire at 60 GHz,
* in parallel with the swept load resistor. Ideal elements keep the coils' loss
* out of the device's load-pull; the output network's 0.6 dB come on top.

.param freq=60g
.param period={1/freq}
.param cycles=40
.param ramp={2*period}
.param tstep={cycles*period}
.param rload=38
* pref is the expected input P1dB (dBm); the control block sets it per load
.param pref=-10
.func emf_peak(p) {sqrt(8*10*1e-3*pwr(10, p/10))}
.param a1={emf_peak(pref-20)}
.param a2={emf_peak(pref-7.5)}
.param a3={emf_peak(pref-5)}
.param a4={emf_peak(pref-2.5)}
.param a5={emf_peak(pref)}
.param a6={emf_peak(pref+2.5)}
.param a7={emf_peak(pref+5)}
.param a8={emf_peak(pref+7.5)}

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
Cw3b b3 0 8f
Cin b3 drive 10p
Ltune_in drive src 40p
Venv env 0 pwl(0 0 {ramp} {a1} {tstep} {a1} {tstep+ramp} {a2} {2*tstep} {a2} {2*tstep+ramp} {a3}
+ {3*tstep} {a3} {3*tstep+ramp} {a4} {4*tstep} {a4} {4*tstep+ramp} {a5} {5*tstep} {a5} {5*tstep+ramp} {a6}
+ {6*tstep} {a6} {6*tstep+ramp} {a7} {7*tstep} {a7} {7*tstep+ramp} {a8} {8*tstep} {a8})
Bcarrier emf_carrier 0 V = v(env)*sin(2*3.141592653589793*freq*time)
Vac emf emf_carrier dc 0 ac 1
Rsource emf src 10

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
