* Shurra HBT stress at the rated maximum input, 60 GHz from a 50 ohm EMF

.include env.inc

.param rsource=50

* load at 60 GHz: 50 ohm, or for the ruggedness record (make rugged) the
* single-frequency equivalent of a reflection of magnitude load_gamma at
* load_phase degrees, a resistor in series with a coil or a capacitor
.param load_gamma=0 load_phase=0

.param freq=60g
.param period={1/freq}
* switch-on, two-cycle ramp, then the hold at full drive. The default hold
* ends the run at 8.3 ns, where the rows were signed off, and make stress sets
* hold=30n.
.param ton=0.2n
.param tramp={2*period}
.param hold={8.1n - tramp}
.param tstop={ton + tramp + hold}
* averages over the last 60 cycles
.param tavg={tstop - 60*period}

.param emf_pk={sqrt(8*rsource*1e-3*pwr(10, prated/10))}

.csparam ton={ton}
.csparam tstop={tstop}
* The transient and the source's last corner lie half a cycle past tstop:
* with a breakpoint at tstop, the step after it fell under ngspice's least
* step into 3:1 at fast_cold and voided the run. The windows end at tstop.
.param tend={tstop + period/2}
.csparam tend={tend}
.csparam tavg={tavg}
.csparam period={period}
.csparam hold={hold}

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
Vsupply supply 0 {vdd}
Xload rfout gout load_equivalent gamma={load_gamma} phase={load_phase} freq={freq}

* source, returned to the input pad ground
Venv env 0 pwl(0 0 {ton} 0 {ton+tramp} {emf_pk} {tend} {emf_pk})
Bemf emf gin V = v(env)*sin(2*3.141592653589793*freq*(time-ton))
Rsource emf rfin {rsource}

* Rdamp's resistance at this corner, for Q2's base current
Xrdamp_twin rtwin rdamp_twin

* KLU and trtol 20 keep the run under 45 s of CPU; against the defaults they
* moved Vcb by 0.15 %, the current by 0.46 % and the power by 0.27 % at fast_cold
.option klu trtol=20

.subckt load_equivalent a b gamma=0 phase=0 freq=60g
.param gr={gamma*cos(phase*3.141592653589793/180)}
.param gi={gamma*sin(phase*3.141592653589793/180)}
.param den={(1 - gr)*(1 - gr) + gi*gi}
.param rl={50*(1 - gr*gr - gi*gi)/den}
.param xl={50*2*gi/den}
.param omega={2*3.141592653589793*freq}
* a reactance under a milliohm counts as none: 1 fH, or 1 uF in series.
* Rdc gives the pad, DC blocked inside the amplifier, its DC level.
Rdc a b 1meg
Rload a m1 {rl}
Lload m1 m2 {max(xl, 1e-3)/omega}
Cload m2 b {xl < -1e-3 ? 1/(omega*(-xl)) : 1u}
.ends load_equivalent

.control
set num_threads=1
set numdgt=10
.include stages.inc

* The drawn core is simulated as extracted, where parallel HBTs are merged
* and lose their names, so currents come from the coils around it. Per
* stage, from cells/*.sch, every emitter but Q2's and QMa's on the stage's
* device ground:
*   Q1 (q1a to q1h, Nx = 2, 16 emitters): collector mid, bases ba to bh
*   Q2 (q2a and q2b, Nx = 8, 16 emitters): collector c<stage>, base casb, emitter mid
*   QR (qra and qrb, Nx = 1): collector ib<stage>, bases bra and brb
*   QMa (Nx = 1): collector ic<stage>, base mba, emitter mm
*   QMb (Nx = 1): collector mm, base mbb
* Q2 carries the collector coil's current and Q1 that plus Q2's base current,
* read across Rdamp (cas to casb). QR carries its mirror output less Q1's base
* current (the base coil's), and each multiplier at most its mirror output; the
* mirror's outputs share the supply current left after the collector coils in
* proportion to their fingers (stages.inc). Q1's end devices, a and h, stand
* for the row.
set hbts = ( )
set q1s = ( )
set biased = ( )
foreach s $stage_list
  set stage = xdut.xcore.xcore.xstage$s[0]$sep[0]
  set cascode = $stage[0]xcascode$sep[0]
  save v(xdut.c$s[0]) v(xdut.xcore.xcore.ib$s[0]) v(xdut.xcore.xcore.ic$s[0]) v($device_grounds[$s])
  save v($cascode[0]mid) v($cascode[0]ba) v($cascode[0]bh)
  save v($cascode[0]casb) v($stage[0]cas) v($stage[0]xbias$sep[0]bra)
  save v($stage[0]xcasbias$sep[0]mm) v($stage[0]xcasbias$sep[0]mba) v($stage[0]xcasbias$sep[0]mbb)
  save l.xdut.$collector_coils[$s].lcoil#branch l.xdut.$base_coils[$s].lcoil#branch
  set hbts = ( $hbts s$s[0]_q1a s$s[0]_q1h s$s[0]_q2 s$s[0]_qr s$s[0]_qma s$s[0]_qmb )
  set q1s = ( $q1s s$s[0]_q1a s$s[0]_q1h )
  set biased = ( $biased s$s[0]_qma s$s[0]_qmb )
end
save v(supply) i(vsupply) v(rtwin)

tran 0.26p $&tend 0 0.26p

* mirror current: supply current less the collector coils, averaged over the window
let i_supply = -i(vsupply)
meas tran i_supply_a avg i_supply from=$&tavg to=$&tstop
let i_mirror = i_supply_a*1000
let rdamp = v(rtwin)[0]/1m
let n_ok = length(i_supply_a)

* per stage: Q2's collector coil and Q1's base coil
foreach s $stage_list
  let ic2 = -l.xdut.$collector_coils[$s].lcoil#branch*1000
  let ib1 = l.xdut.$base_coils[$s].lcoil#branch*1000
  meas tran ic_coil_s$s[0] avg ic2 from=$&tavg to=$&tstop
  meas tran ib_q1_s$s[0] avg ib1 from=$&tavg to=$&tstop
  let n_ok = n_ok + length(ic_coil_s$s[0]) + length(ib_q1_s$s[0])
  let i_mirror = i_mirror - ic_coil_s$s[0]
end

* waveforms: vcb_<hbt> and vce_<hbt> (V); ic_<hbt>_ma, the mean collector
* current per emitter over the window (mA)
foreach s $stage_list
  let nb = $replica_fingers[$s]
  let nc = $multiplier_fingers[$s]
  set stage = xdut.xcore.xcore.xstage$s[0]$sep[0]
  set cascode = $stage[0]xcascode$sep[0]
  let vss = v($device_grounds[$s])
  let mid = v($cascode[0]mid)
  let casb = v($cascode[0]casb)
  let mm = v($stage[0]xcasbias$sep[0]mm)
  let ib2 = (v($stage[0]cas) - casb)/rdamp*1000
  meas tran ib_q2_s$s[0] avg ib2 from=$&tavg to=$&tstop
  let n_ok = n_ok + length(ib_q2_s$s[0])

  let vcb_s$s[0]_q1a = mid - v($cascode[0]ba)
  let vcb_s$s[0]_q1h = mid - v($cascode[0]bh)
  let vcb_s$s[0]_q2 = v(xdut.c$s[0]) - casb
  let vcb_s$s[0]_qr = v(xdut.xcore.xcore.ib$s[0]) - v($stage[0]xbias$sep[0]bra)
  let vcb_s$s[0]_qma = v(xdut.xcore.xcore.ic$s[0]) - v($stage[0]xcasbias$sep[0]mba)
  let vcb_s$s[0]_qmb = mm - v($stage[0]xcasbias$sep[0]mbb)
  let vce_s$s[0]_q1a = mid - vss
  let vce_s$s[0]_q1h = mid - vss
  let vce_s$s[0]_q2 = v(xdut.c$s[0]) - mid
  let vce_s$s[0]_qr = v(xdut.xcore.xcore.ib$s[0]) - vss
  let vce_s$s[0]_qma = v(xdut.xcore.xcore.ic$s[0]) - mm
  let vce_s$s[0]_qmb = mm - vss

  let ic_s$s[0]_q2_ma = ic_coil_s$s[0]/16
  let ic_s$s[0]_q1a_ma = (ic_coil_s$s[0] + ib_q2_s$s[0])/16
  let ic_s$s[0]_q1h_ma = ic_s$s[0]_q1a_ma
  let ic_s$s[0]_qr_ma = (i_mirror*nb/$mirror_fingers - ib_q1_s$s[0])/2
  let ic_s$s[0]_qma_ma = i_mirror*nc/$mirror_fingers
  let ic_s$s[0]_qmb_ma = i_mirror*nc/$mirror_fingers
end

* Each measure that succeeds adds one to n_ok; one that fails leaves no
* vector, so the let that counts it fails too, the count falls short and no
* worst figure is printed.
let vcb_top = -1e3
let ie_top = -1e3
let vce_top = -1e3
set vcb_top_at = none
set ie_top_at = none
set vce_top_at = none
foreach d $hbts
  meas tran vcb_$d[0]_v max vcb_$d from=$&ton to=$&tstop
  meas tran vce_$d[0]_v max vce_$d from=$&ton to=$&tstop
  let n_ok = n_ok + length(vcb_$d[0]_v) + length(vce_$d[0]_v)
  if vcb_$d[0]_v > vcb_top
    let vcb_top = vcb_$d[0]_v
    set vcb_top_at = $d
  end
  if ic_$d[0]_ma > ie_top
    let ie_top = ic_$d[0]_ma
    set ie_top_at = $d
  end
end

* Q1's Vce row stays Q1's alone
foreach d $q1s
  if vce_$d[0]_v > vce_top
    let vce_top = vce_$d[0]_v
    set vce_top_at = $d
  end
end

* HBTs whose base sees more than 1 kohm (the Vbe multipliers), judged on
* Vce from the operating point before the switch-on, which is idle, to the
* end of the hold
let vbias_top = -1e3
set vbias_top_at = none
foreach d $biased
  meas tran vce_idle_$d[0]_v max vce_$d from=0 to=$&tstop
  let n_ok = n_ok + length(vce_idle_$d[0]_v)
  if vce_idle_$d[0]_v > vbias_top
    let vbias_top = vce_idle_$d[0]_v
    set vbias_top_at = $d
  end
end

* DC power from the ideal supply, reference included
let p_supply = -v(supply)*i(vsupply)*1000
meas tran pdc_mw avg p_supply from=$&tavg to=$&tstop
let n_ok = n_ok + length(pdc_mw)

* the transient must reach the end of the hold, or the windows above were cut;
* of HBTs with equal figures, the line below names the first
let t_end = time[length(time)-1]
let n_expected = 1 + 3*$#stage_list + 2*$#hbts + $#biased + 1
* three stages at least, so a variant file that named none prints nothing
let n_stages = $#stage_list
if n_ok = n_expected and t_end > tstop - period/100 and n_stages ge 3
  foreach d $hbts
    print ic_$d[0]_ma
  end
  let hold_ns = hold*1e9
  let vcb_peak_v = vcb_top
  let ic_emitter_max_ma = ie_top
  let q1_vce_peak_v = vce_top
  let vce_bias_max_v = vbias_top
  print hold_ns vcb_peak_v ic_emitter_max_ma q1_vce_peak_v vce_bias_max_v pdc_mw
  * path currents over the window (mA), for the drawing's current table:
  * the supply, the reference mirror's share, and per stage Q2's collector,
  * Q2's base and Q1's base
  let i_supply_ma = i_supply_a*1000
  let i_mirror_ma = i_mirror
  print i_supply_ma i_mirror_ma
  foreach s $stage_list
    print ic_coil_s$s[0] ib_q2_s$s[0] ib_q1_s$s[0]
  end
  echo "highest Vcb: $vcb_top_at; highest current per emitter: $ie_top_at; highest Q1 Vce: $vce_top_at; highest resistively biased Vce: $vbias_top_at"
else
  echo "error: $&n_ok of $&n_expected measures made, transient ended at $&t_end s; no worst figures"
end
.endc
.end
