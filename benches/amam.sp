* Shurra behavioural model at 60 GHz through 1 dB steps of available power
*
* A template: scripts/amam.tcl fills in the fields in at signs for one corner of
* model/corners.spice and runs the deck in build/amam/CORNER/ (for another
* variant, model/corners_NAME.spice and build/amam_NAME/CORNER/). The supply
* is the corner's own, from its card, so the DC power is the corner's.

.include "@CORNERS@"

.param freq=60g
.param period={1/freq}
.param cycles=@CYCLES@
.param ramp={2*period}
.param tstep={cycles*period}
.param tstop={@STEPS@*tstep}
.param tmax={period/64}
.param rsource=@RSOURCE@
.param rload=@RLOAD@
.param vdd=@VDD@

* EMF amplitude (V peak) for an available power of p dBm into rsource
.func emf_peak(p) {sqrt(8*rsource*1e-3*pwr(10, p/10))}

* each step ramps from the previous level over its first two cycles
Venv env 0 pwl(0 0
@ENVELOPE@)
Bcarrier emf 0 V = v(env)*sin(2*3.141592653589793*freq*time)
Rsource emf rfin {rsource}

Xdut rfin rfout supply 0 @SUBCKT@
Vsupply supply 0 {vdd}
Rload rfout 0 {rload}

* The default reltol of 1e-3 lets the Newton solve leave the output up to
* 0.04 dB high in compression at tt, so it is tightened. trtol is raised so
* the step stays at tmax (see benches/twotone.sp). The .tran card is written
* here so numparam sets the stop time to full precision.
.options reltol=1e-6 trtol=1e3
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
save v(emf) v(rfout) v(supply) i(vsupply)
run
set filetype=binary
let vemf = v(emf)
let vout = v(rfout)
write amam.raw vemf vout v(supply) i(vsupply)
.endc
.end
