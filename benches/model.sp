* Shurra behavioural model through the compression bench's steps
*
* The model bench (scripts/model_bench.tcl) includes the corner's fitted
* parameters and the transistor run's step levels after the circuit, where
* they replace the values below.

.include steps.inc

.param rsource=50
.param rload=50
.param model_rin=50 model_rout=50
.param model_gain_db=28 model_fc=60g model_bw=19g
.param model_psat_dbm=13 model_knee=0.5 model_ampm_deg=0 model_expansion=0
.param model_idc=45m model_idrive=0 model_drive_shape=0

.model shurra_va shurra
Nshurra rfin rfout supply 0 shurra_va rin={model_rin} rout={model_rout}
+ gain_db={model_gain_db} fc={model_fc} bw={model_bw}
+ psat_dbm={model_psat_dbm} knee={model_knee} ampm_deg={model_ampm_deg} expansion={model_expansion}
+ idc={model_idc} idrive={model_idrive} drive_shape={model_drive_shape}
Xsource emf rfin 0 stepped_source
Vsupply supply 0 {vdd}
Rload rfout 0 {rload}

* The sign-off's reltol of 1e-4 leaves the model's compressed output about
* 0.03 dB high (P1dB at slow_cold), so the model alone runs tighter, as the
* AM-AM and two-tone decks do.
.options reltol=1e-6 trtol=1e3

.control
set num_threads=1
save v(emf) v(rfout) v(supply) i(vsupply)
tran $&tmax $&tstop 0 $&tmax
set filetype=binary
let vemf = v(emf)
let vout = v(rfout)
write model.raw vemf vout v(supply) i(vsupply)
.endc
.end
