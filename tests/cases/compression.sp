* Stepped 60 GHz drive with a set output envelope for the compression tests,
* written with the vector names of benches/compression.sp
.param freq=@FREQ@
.param twopi=6.283185307179586

* EMF behind 50 ohm into a matched port
Bemf emf 0 V={pwl(time, @EMF@) * sin(twopi*freq*time)}
Rsource emf rfin 50
Rport rfin 0 50

* Output with its own amplitude envelope, loaded by 50 ohm
Bout rfout 0 V={pwl(time, @OUT@) * sin(twopi*freq*time + 0.7)}
Rload rfout 0 50

* Supply with a set current draw
Vsupply supply 0 @VCC@
Bsupply supply 0 I={pwl(time, @SUPPLY@)}

.tran @TMAX@ @TSTOP@ 0 @TMAX@

.control
set num_threads=1
set filetype=@FILETYPE@
run
let vemf = v(emf)
let vout = v(rfout)
@LETS@
write @RAW@ @VECTORS@
.endc

.end
