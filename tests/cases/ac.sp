* Small-signal sweep written as a complex plot
Vemf emf 0 AC 1
Rsource emf rfout 50
Rload rfout 0 50
Vcc vcc 0 2.5
Rsupply vcc 0 62.5

.control
set num_threads=1
set filetype=binary
ac lin 3 1e9 60e9
write @RAW@ v(emf) v(rfout) v(vcc) i(vcc)
.endc

.end
