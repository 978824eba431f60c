* Shurra supply kick: a 40 mA step drawn from VCC at idle, to show the feed's ring decays

.include env.inc

Xdut rfin rfout vcc iref gin vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub shurra
Xenv supply vcc rfin rfout gin gout 0 iref vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub bench_env ramp=100n
Vsupply supply 0 pwl(0 0 100n {vdd})
Rsource rfin gin 50
Rload rfout gout 50

* the step about matches the supply current's rise when the rated input switches on
Ikick vcc 0 pwl(0 0 300n 0 300.1n 40m)

.control
set num_threads=1
set numdgt=10
save vcc xdut.vccd3
tran 10p 320n 290n

meas tran vcc_before avg v(vcc) from=295n to=300n
meas tran vcc_after avg v(vcc) from=315n to=320n
meas tran vcc_low min v(vcc) from=300n to=305n
meas tran vccd3_low min v(xdut.vccd3) from=300n to=305n
meas tran vccd3_high max v(xdut.vccd3) from=300n to=305n
meas tran ring_high max v(vcc) from=305n to=320n
meas tran ring_low min v(vcc) from=305n to=320n
let dip_mv = (vcc_before - vcc_low)*1000
let vccd3_swing_mv = (vccd3_high - vccd3_low)*1000
let ring_after_5ns_mv = (ring_high - ring_low)*1000
let settled_drop_mv = (vcc_before - vcc_after)*1000
print dip_mv vccd3_swing_mv ring_after_5ns_mv settled_drop_mv
.endc
.end
