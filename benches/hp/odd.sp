* Shurra odd-mode kick: the output pair's collectors, and then its bases,
* held apart while the operating point is found and let go at t = 0
.include ../../netlist/shurra_hp.spice
.include ../env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env
Vsupply supply 0 {vdd}
Rsource rfin gin 50
Rload rfout gout 50

* 100 mV apart about VCC at the collectors: the even part of the kick
* leaves through RFOUT, the odd part rings in the loop that K and mu do
* not see, which no signal at the ports reaches
.param kick=0.1
.ic v(xdut.c3)={vdd + kick/2} v(xdut.c4)={vdd - kick/2}

.control
set num_threads=1
set numdgt=10
save xdut.c3 xdut.c4 xdut.b3 xdut.b4
tran 0.2p 3n
let odd = abs(v(xdut.c3) - v(xdut.c4))
let odd_base = abs(v(xdut.b3) - v(xdut.b4))
meas tran odd_start max odd from=0.05n to=0.5n
meas tran odd_end max odd from=2.5n to=3n
meas tran odd_base_end max odd_base from=2.5n to=3n
* what the odd mode keeps after 2.5 ns of the kick: a damped loop leaves a
* small fraction, an unstable one more than all of it
let odd_left = odd_end/odd_start
print odd_start odd_end odd_base_end odd_left
.endc
.end
