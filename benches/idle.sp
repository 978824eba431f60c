* Shurra idle power: VCC and IREF ramped from zero, no drive

.include ../netlist/match_in.spice
.include ../netlist/match_inter.spice
.include ../netlist/match_out.spice
.include ../netlist/shurra.spice

Xdut rfin rfout vcc iref 0 shurra
Vcc vcc 0 pwl(0 0 100n {vdd})
Iref iref 0 pwl(0 0 100n 100u)
Rref iref 0 10meg
Rsource rfin 0 50
Xpadin rfin 0 cparasitic c=30f
Xpadout rfout 0 cparasitic c=30f
Rload rfout 0 50

.control
set numdgt=10
tran 1n 400n
meas tran pdc_mw avg par('-v(vcc)*i(vcc)*1000') from=300n to=400n
.endc
.end
