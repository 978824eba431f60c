* Shurra S-parameters, 50 ohm ports at the pads

.include env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout gret iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
* return shared by both ports' pad grounds: none, except in make ground
.param lshared=0
Lshared gret 0 {lshared}
Vsupply supply 0 {vdd}
V1 rfin gin dc 0 ac 1 portnum 1 z0 50
V2 rfout gout dc 0 ac 1 portnum 2 z0 50

* reference impedance that wrs2p writes into the Touchstone file
.csparam Rbase=50

.control
set num_threads=1
set numdgt=10
* 0.25 GHz steps put 30, 58, 60, 63 and 70 GHz on the grid
sp lin 437 1g 110g

* Touchstone file in the run folder, for make touchstone
wrs2p shurra.s2p

let ghz = real(frequency)/1e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s12 = db(s_1_2)
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
* Edwards-Sinsky mu of the load side: above 1 alone is enough for stability
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))

* indices on the sweep: 60 GHz is the point within tol of it (none leaves
* the index at -1, which voids the run); each band runs from its first point
* at or above its lower end to its last point at or below its upper end
let tol = 1e-6
let last = length(ghz) - 1
let i60 = -1
let i58 = -1
let i63 = -1
let i30 = -1
let i70 = -1
let i = 0
while i le last
  if abs(ghz[i] - 60) le tol
    let i60 = i
  end
  if ghz[i] ge 58 - tol
    if i58 lt 0
      let i58 = i
    end
  end
  if ghz[i] le 63 + tol
    let i63 = i
  end
  if ghz[i] ge 30 - tol
    if i30 lt 0
      let i30 = i
    end
  end
  if ghz[i] le 70 + tol
    let i70 = i
  end
  let i = i + 1
end

* single-frequency and band figures
let s21_60g_db = s21[i60]
let s21_min_db = vecmin(s21[i58,i63])
let s11_max_db = vecmax(s11[i58,i63])
let s12_max_db = vecmax(s12[i30,i70])
let k_min = vecmin(rollett)
let mu_min = vecmin(mu)
let delta_max = vecmax(delta)

* where K is lowest, the first point if several tie
let k_min_ghz = -1
let i = 0
while i le last
  if rollett[i] le k_min
    let k_min_ghz = ghz[i]
    break
  end
  let i = i + 1
end

* -3 dB edges: first crossings of the peak less 3 dB, searched outward from 60 GHz
let level = vecmax(s21) - 3
let bw_low_ghz = 60
let bw_high_ghz = 60
if s21[i60] >= level
  let i = i60
  while i > 0
    if s21[i-1] < level
      break
    end
    let i = i - 1
  end
  let bw_low_ghz = ghz[i]
  if i > 0
    let bw_low_ghz = ghz[i-1] + (ghz[i]-ghz[i-1])*(level-s21[i-1])/(s21[i]-s21[i-1])
  end
  let i = i60
  while i < last
    if s21[i+1] < level
      break
    end
    let i = i + 1
  end
  let bw_high_ghz = ghz[i]
  if i < last
    let bw_high_ghz = ghz[i] + (ghz[i+1]-ghz[i])*(s21[i]-level)/(s21[i]-s21[i+1])
  end
end

print s21_60g_db s21_min_db bw_low_ghz bw_high_ghz s11_max_db s12_max_db k_min k_min_ghz mu_min delta_max

* K and mu above the specification's window, to 300 GHz, where npn13G2
* still has gain; printed beside the ring-down bench, no row reads them
sp lin 381 110g 300g
let ghz = real(frequency)/1e9

* a sweep that did not run leaves the 1 to 110 GHz plot current, whose
* minimum would then be printed as this one's
if ghz[0] lt 109.9
  echo "error: the 110 to 300 GHz sweep did not run"
end
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
let k_above_min = vecmin(rollett)
let mu_above_min = vecmin(mu)
let k_above_ghz = -1
let i = 0
while i lt length(ghz)
  if rollett[i] le k_above_min
    let k_above_ghz = ghz[i]
    break
  end
  let i = i + 1
end
print k_above_min k_above_ghz mu_above_min
.endc
.end
