spiral Q of the reference spiral spiral_300p at 28 GHz, one end grounded

* MODELS
* signoff replaces these with the cell it judges and the project's inductor2 model.
.include ../build/extracted/spiral_300p.spice
.include ../models/inductor2.spice

* CELL
.global sub!
Xdut a 0 spiral_300p
Vsub sub! 0 dc 0

* DRIVE
Vin a 0 dc 0 ac 1

.control
set num_threads=1

ac lin 1 28e9 28e9
let z = v(a) / (-i(Vin))
let l_ph = imag(z) / (2 * 3.141592653589793 * 28e9) * 1e12
let r_ohm = real(z)
let q_28ghz = imag(z) / real(z)
print l_ph r_ohm q_28ghz
.endc

.end
