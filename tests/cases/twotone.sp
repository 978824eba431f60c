* Two stepped tones and a set output of tones and third-order products for
* the two-tone tests, written with the vector names of benches/twotone.sp
.param low=@LOW@
.param high=@HIGH@
.param twopi=6.283185307179586

* EMF behind 50 ohm into a matched port, each tone's amplitude from its envelope
Bemf emf 0 V={pwl(time, @EMF@) * (sin(twopi*low*time) + sin(twopi*high*time))}
Rsource emf rfin 50
Rport rfin 0 50

* Output tones and products, each with its own envelope and phase
Bout rfout 0 V={pwl(time, @TONE@) * (sin(twopi*low*time + 0.4) + sin(twopi*high*time + 1.1))
+ + pwl(time, @LOWPRODUCT@) * sin(twopi*(2*low - high)*time + 2.3)
+ + pwl(time, @HIGHPRODUCT@) * sin(twopi*(2*high - low)*time - 0.8)}
Rload rfout 0 50

.tran @TMAX@ @TSTOP@ 0 @TMAX@

.control
set num_threads=1
set filetype=binary
run
let vemf = v(emf)
let vout = v(rfout)
write @RAW@ @VECTORS@
.endc

.end
