* Shurra ring-down: an undriven amplifier kicked at RFIN by one short pulse

.include env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
Vsupply supply 0 {vdd}
Rload rfout gout 50

* 1 ps pulse of 0.2 V EMF behind 50 ohm, flat to about 300 GHz
.param tkick=20p
Vkick source gin pulse(0 0.2 {tkick} 0.25p 0.25p 0.5p 1)
Rsource source rfin 50

.control
set num_threads=1
set numdgt=10
* Trapezoidal steps of 0.1 ps: gear at a 0.25 ps step damps a 150 GHz mode
* by several Np/ns, which hides a slowly growing one
option method=trap
save rfout gout
tran 0.1p 3.1n 0 0.1p

* the output's largest swing in the first nanosecond, and 2 to 3 ns on
let vout = abs(v(rfout) - v(gout))
meas tran first_v max vout from=20p to=1.02n
meas tran late_v max vout from=2.02n to=3.02n
meas tran late_early_v max vout from=2.02n to=2.52n
meas tran late_end_v max vout from=2.52n to=3.02n

* A first response under 1 mV is too small to judge against the solver's
* floor, so the run is voided rather than passed
if first_v < 1m
  echo "error: the first response is $&first_v V, under the 1 mV the ratio needs"
else
  let kick_late = late_v/first_v
  let kick_trend = late_end_v/late_early_v
  print first_v late_v kick_late kick_trend
end
.endc
.end
