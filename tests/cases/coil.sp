* Impedance of the matching coil at DC and at 60 GHz
.include @COIL@

Idrive 0 a DC 1 AC 1
Xcoil a 0 coil ind=@IND@

.control
set num_threads=1
op
print v(a)
ac lin 1 60e9 60e9
let quality = imag(v(a)) / real(v(a))
print quality
.endc

.end
