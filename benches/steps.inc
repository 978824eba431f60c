* Stepped 60 GHz source for the compression and load-pull benches
*
* The deck sets rsource and rload before it includes this file; its control
* block sets cycles and p1 to p8 (dBm available) with alterparam.

.param freq=60g
.param period={1/freq}
.param cycles=40
* DFT window at the end of each step, in whole cycles
.param window=20
.param ramp={2*period}
.param tstep={cycles*period}
.param tstop={8*tstep}
.param tmax={period/64}
.param p1=-60 p2=-60 p3=-60 p4=-60 p5=-60 p6=-60 p7=-60 p8=-60

.csparam freq=freq
.csparam cycles=cycles
.csparam window=window
.csparam tstep=tstep
.csparam tstop=tstop
.csparam tmax=tmax
.csparam rsource=rsource
.csparam rload=rload
.csparam p1=p1
.csparam p2=p2
.csparam p3=p3
.csparam p4=p4
.csparam p5=p5
.csparam p6=p6
.csparam p7=p7
.csparam p8=p8

* EMF amplitude (V peak) for an available power of p dBm into rsource
.func emf_peak(p) {sqrt(8*rsource*1e-3*pwr(10, p/10))}

* emf - ret is the EMF; Vac carries the small-signal drive for an ac analysis
.subckt stepped_source emf rfin ret
Venv env 0 pwl(0 0 {ramp} {emf_peak(p1)} {tstep} {emf_peak(p1)} {tstep+ramp} {emf_peak(p2)}
+ {2*tstep} {emf_peak(p2)} {2*tstep+ramp} {emf_peak(p3)} {3*tstep} {emf_peak(p3)} {3*tstep+ramp} {emf_peak(p4)}
+ {4*tstep} {emf_peak(p4)} {4*tstep+ramp} {emf_peak(p5)} {5*tstep} {emf_peak(p5)} {5*tstep+ramp} {emf_peak(p6)}
+ {6*tstep} {emf_peak(p6)} {6*tstep+ramp} {emf_peak(p7)} {7*tstep} {emf_peak(p7)} {7*tstep+ramp} {emf_peak(p8)}
+ {8*tstep} {emf_peak(p8)})
Bcarrier carrier ret V = v(env)*sin(2*3.141592653589793*freq*time)
Vac emf carrier dc 0 ac 1
Rsource emf rfin {rsource}
.ends stepped_source
