* Shurra behavioural model driven by two equal tones 100 MHz apart around 60 GHz
*
* A template: scripts/twotone.tcl fills in the fields in at signs for one
* corner of model/corners.spice and runs the deck in build/twotone/CORNER/
* (for another variant, model/corners_NAME.spice and build/twotone_NAME/).
* No figure reads the supply, so it stays at 2.5 V.

.include "@CORNERS@"

.param low=@LOW@
.param high=@HIGH@
.param settle=@SETTLE@
.param window=@WINDOW@
.param ramp={2/high}
.param tstep={settle+window}
.param tstop={@STEPS@*tstep}
.param tmax={1/(128*high)}
.param rsource=@RSOURCE@
.param rload=@RLOAD@
.param vdd=2.5

* EMF amplitude (V peak) of each tone for a total available power of p dBm
.func tone_peak(p) {sqrt(4*rsource*1e-3*pwr(10, p/10))}

* each step ramps from the previous level over its first two cycles
Venv env 0 pwl(0 0
@ENVELOPE@)
Btones emf 0 V = v(env)*(sin(2*3.141592653589793*low*time) + sin(2*3.141592653589793*high*time))
Rsource emf rfin {rsource}

Xdut rfin rfout supply 0 @SUBCKT@
Vsupply supply 0 {vdd}
Rload rfout 0 {rload}

* A tmax of 1/128 of a cycle holds the products within 0.05 dB of a run at
* half of it, where 1/64 leaves them 0.15 dB off. The step must also stay at
* tmax. Where the truncation-error control shortens it with the signal, the
* changing step adds products of its own (near -87 dBc at tt with reltol=1e-6
* alone), so trtol is raised until it never acts.
.options reltol=1e-6 trtol=1e3
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
save v(emf) v(rfout)
run
set filetype=binary
let vemf = v(emf)
let vout = v(rfout)
write twotone.raw vemf vout
.endc
.end
