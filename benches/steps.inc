* Stepped 60 GHz source for the compression and load-pull benches: an EMF
* behind rsource driving node rfin, eight available-power steps of 40 cycles
* with two-cycle ramps. The lowest sits 20 dB below pref (the expected input
* P1dB, dBm), the other seven 2.5 dB apart from pref-7.5 to pref+7.5. The
* deck sets rsource and pref before it includes this file; the transient
* lasts 8 steps (5.3334 ns at 60 GHz).

.param freq=60g
.param period={1/freq}
.param cycles=40
.param ramp={2*period}
.param tstep={cycles*period}

* EMF amplitude (V peak) for an available power of p dBm into rsource
.func emf_peak(p) {sqrt(8*rsource*1e-3*pwr(10, p/10))}
.param a1={emf_peak(pref-20)}
.param a2={emf_peak(pref-7.5)}
.param a3={emf_peak(pref-5)}
.param a4={emf_peak(pref-2.5)}
.param a5={emf_peak(pref)}
.param a6={emf_peak(pref+2.5)}
.param a7={emf_peak(pref+5)}
.param a8={emf_peak(pref+7.5)}

* envelope times carrier; Vac carries the small-signal drive
Venv env 0 pwl(0 0 {ramp} {a1} {tstep} {a1} {tstep+ramp} {a2} {2*tstep} {a2} {2*tstep+ramp} {a3}
+ {3*tstep} {a3} {3*tstep+ramp} {a4} {4*tstep} {a4} {4*tstep+ramp} {a5} {5*tstep} {a5} {5*tstep+ramp} {a6}
+ {6*tstep} {a6} {6*tstep+ramp} {a7} {7*tstep} {a7} {7*tstep+ramp} {a8} {8*tstep} {a8})
Bcarrier emf_carrier 0 V = v(env)*sin(2*3.141592653589793*freq*time)
Vac emf emf_carrier dc 0 ac 1
Rsource emf rfin {rsource}
