* Shurra core grounds: each ground pin its own node, none tied to the plane inside the core

* Every signal pin sits on the plane; each ground pin reaches it through its
* own 1 kohm, and 1 uA (DC and AC) is driven into one ground pin at a time.
* A pin whose net the core joins to another ground, through ptaps in the
* extraction for example, lifts that ground too; a pin whose net the core
* ties to node 0, as a net or pin named gnd does, stays at 0 V; a pin that
* reaches nothing inside the core looks like its 1 kohm alone at 10 GHz,
* where the devices and decaps on a real ground are tens of ohm.

.param rprobe=1k
.csparam rprobe=rprobe

Xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core

Rvss1 vss1 0 {rprobe}
Rvss2 vss2 0 {rprobe}
Rvss3 vss3 0 {rprobe}
Rvssdec1 vssdec1 0 {rprobe}
Rvssdec2 vssdec2 0 {rprobe}
Rvssdec3 vssdec3 0 {rprobe}
Rvssb vssb 0 {rprobe}
Rvsub vsub 0 {rprobe}
Ivss1 0 vss1 dc 0 ac 0
Ivss2 0 vss2 dc 0 ac 0
Ivss3 0 vss3 dc 0 ac 0
Ivssdec1 0 vssdec1 dc 0 ac 0
Ivssdec2 0 vssdec2 dc 0 ac 0
Ivssdec3 0 vssdec3 dc 0 ac 0
Ivssb 0 vssb dc 0 ac 0
Ivsub 0 vsub dc 0 ac 0

.control
set num_threads=1
set numdgt=10
set grounds = ( vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub )
let joined = -1
let to_plane = 1e9
let open = -1
let runs = 0
foreach driven $grounds
  alter @i{$driven}[dc] = 1u
  alter @i{$driven}[acmag] = 1u
  op
  let lifted = v($driven)/(1u*rprobe)
  let to_plane = min(to_plane, lifted)
  foreach other $grounds
    if $other ne $driven
      let joined = max(joined, v($other)/v($driven))
    end
  end
  ac lin 1 10g 10g
  let open = max(open, mag(v($driven))/(1u*rprobe))
  alter @i{$driven}[dc] = 0
  alter @i{$driven}[acmag] = 0
  let runs = runs + 1
end

* highest share of one ground's rise seen on another; lowest rise of a
* driven ground over what its probe alone gives; highest impedance of a
* ground at 10 GHz over the probe's
if runs = 8
  let grounds_joined = joined
  let grounds_lifted = to_plane
  let grounds_open = open
  print grounds_joined grounds_lifted grounds_open
else
  echo "error: $&runs of 8 grounds driven; no figures"
end
.endc
.end
