* Shurra HBT stress at the rated maximum input, 60 GHz from a 50 ohm EMF

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice
.include env.inc

* rated maximum input, dBm available from 50 ohm: 12 dB above the typical input P1dB
.param prated=-5
.param rsource=50

.param freq=60g
.param period={1/freq}
* switch-on, two-cycle ramp, hold of 8.07 ns
.param ton=0.2n
.param tramp={2*period}
.param tstop=8.3n
* averages over the last 60 cycles
.param tavg={tstop - 60*period}

.param emf_pk={sqrt(8*rsource*1e-3*pwr(10, prated/10))}

.csparam ton={ton}
.csparam tstop={tstop}
.csparam tavg={tavg}
.csparam period={period}

Xdut rfin rfout vcc iref 0 gin shurra
Xenv supply vcc rfin rfout gin gout 0 iref bench_env
Vsupply supply 0 {vdd}
Rload rfout gout 50

* source, returned to the input pad ground
Venv env 0 pwl(0 0 {ton} 0 {ton+tramp} {emf_pk} {tstop} {emf_pk})
Bemf emf gin V = v(env)*sin(2*3.141592653589793*freq*(time-ton))
Rsource emf rfin {rsource}

* KLU and trtol 20 keep the run under 45 s of CPU; against the defaults they
* moved Vcb by 0.15 %, the current by 0.46 % and the power by 0.27 % at fast_cold
.option klu trtol=20

.control
set numdgt=10

* ngspice reads a dot or an underscore after $s as part of the variable's
* name; $s[0] (the variable's first word) ends the name there.
*
* The HBTs, named s<stage>_<device>, from cells/*.sch:
*   xcascode: q1a to q1h, Nx = 2, collector mid, base ba (a to d) or bb (e to h),
*             emitter on ground; q2a and q2b, Nx = 8, collector c (the stage's
*             port, xdut.c<stage>), base casb, emitter mid
*   xbias:    qra and qrb, Nx = 1, diode connected, collector and base iin
*             (xdut.xcore.ib<stage>), emitter on ground
*   xcasbias: qm, Nx = 1, collector iin (xdut.xcore.ic<stage>), base mb,
*             emitter on ground
set q1s = ( )
set hbts = ( )
foreach s 1 2 3
  save v(xdut.c$s) v(xdut.xcore.ib$s) v(xdut.xcore.ic$s)
  save v(xdut.xcore.xstage$s[0].xcascode.mid) v(xdut.xcore.xstage$s[0].xcascode.ba)
  save v(xdut.xcore.xstage$s[0].xcascode.bb) v(xdut.xcore.xstage$s[0].xcascode.casb)
  save v(xdut.xcore.xstage$s[0].xcasbias.mb)
  foreach q q1a q1b q1c q1d q1e q1f q1g q1h q2a q2b
    save @q.xdut.xcore.xstage$s[0].xcascode.x$q[0].qnpn13g2[ic]
  end
  foreach q qra qrb
    save @q.xdut.xcore.xstage$s[0].xbias.x$q[0].qnpn13g2[ic]
  end
  save @q.xdut.xcore.xstage$s[0].xcasbias.xqm.qnpn13g2[ic]
  foreach q q1a q1b q1c q1d q1e q1f q1g q1h
    set q1s = ( $q1s s$s[0]_$q )
  end
  foreach q q1a q1b q1c q1d q1e q1f q1g q1h q2a q2b qra qrb qm
    set hbts = ( $hbts s$s[0]_$q )
  end
end
save v(supply) i(vsupply)

tran 0.26p $&tstop 0 0.26p

* waveforms: vcb_<hbt> (V), ie_<hbt> (collector current per emitter, mA),
* vce_<q1> (V)
foreach s 1 2 3
  let mid = v(xdut.xcore.xstage$s[0].xcascode.mid)
  let ba = v(xdut.xcore.xstage$s[0].xcascode.ba)
  let bb = v(xdut.xcore.xstage$s[0].xcascode.bb)
  foreach q q1a q1b q1c q1d
    let vcb_s$s[0]_$q = mid - ba
  end
  foreach q q1e q1f q1g q1h
    let vcb_s$s[0]_$q = mid - bb
  end
  foreach q q1a q1b q1c q1d q1e q1f q1g q1h
    let vce_s$s[0]_$q = mid
    let ie_s$s[0]_$q = @q.xdut.xcore.xstage$s[0].xcascode.x$q[0].qnpn13g2[ic]*1000/2
  end
  foreach q q2a q2b
    let vcb_s$s[0]_$q = v(xdut.c$s) - v(xdut.xcore.xstage$s[0].xcascode.casb)
    let ie_s$s[0]_$q = @q.xdut.xcore.xstage$s[0].xcascode.x$q[0].qnpn13g2[ic]*1000/8
  end
  foreach q qra qrb
    let vcb_s$s[0]_$q = v(xdut.xcore.ib$s) - v(xdut.xcore.ib$s)
    let ie_s$s[0]_$q = @q.xdut.xcore.xstage$s[0].xbias.x$q[0].qnpn13g2[ic]*1000
  end
  let vcb_s$s[0]_qm = v(xdut.xcore.ic$s) - v(xdut.xcore.xstage$s[0].xcasbias.mb)
  let ie_s$s[0]_qm = @q.xdut.xcore.xstage$s[0].xcasbias.xqm.qnpn13g2[ic]*1000
end

* Each measure that succeeds adds one to n_ok; one that fails leaves no
* vector, so the let that counts it fails too, the count falls short and no
* worst figure is printed.
let n_ok = 0
let vcb_top = -1e3
let ie_top = -1e3
let vce_top = -1e3
set vcb_top_at = none
set ie_top_at = none
set vce_top_at = none
foreach d $hbts
  meas tran vcb_$d[0]_v max vcb_$d from=$&ton to=$&tstop
  meas tran ic_$d[0]_ma avg ie_$d from=$&tavg to=$&tstop
  let n_ok = n_ok + length(vcb_$d[0]_v) + length(ic_$d[0]_ma)
  if vcb_$d[0]_v > vcb_top
    let vcb_top = vcb_$d[0]_v
    set vcb_top_at = $d
  end
  if ic_$d[0]_ma > ie_top
    let ie_top = ic_$d[0]_ma
    set ie_top_at = $d
  end
end
foreach d $q1s
  meas tran vce_$d[0]_v max vce_$d from=$&ton to=$&tstop
  let n_ok = n_ok + length(vce_$d[0]_v)
  if vce_$d[0]_v > vce_top
    let vce_top = vce_$d[0]_v
    set vce_top_at = $d
  end
end

* DC power from the ideal supply, reference included
let p_supply = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_supply from=$&tavg to=$&tstop
let n_ok = n_ok + length(pdc_mw)

* the transient must reach the end of the hold, or the windows above were cut;
* of HBTs with equal figures, the line below names the first
let t_end = time[length(time)-1]
let n_expected = 2*$#hbts + $#q1s + 1
if n_ok = n_expected and t_end > tstop - period/100
  let vcb_peak_v = vcb_top
  let ic_emitter_max_ma = ie_top
  let q1_vce_peak_v = vce_top
  print vcb_peak_v ic_emitter_max_ma q1_vce_peak_v pdc_mw
  echo "highest Vcb: $vcb_top_at; highest current per emitter: $ie_top_at; highest Q1 Vce: $vce_top_at"
else
  echo "error: $&n_ok of $&n_expected measures made, transient ended at $&t_end s; no worst figures"
end
.endc
.end
