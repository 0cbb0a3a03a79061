copy ratios of known currents
* The copy is the string current plus 1 nA, so the error is 1 nA over the string current,
* largest at the lowest input: 0.0923% at 0.65 V, 0.0667% at 0.9 V and 0.0522% at 1.15 V.
vin in 0 dc 0.9
rstring in string 600k
vmeter_string string 0 dc 0
rcopy in copy 600k
iextra 0 copy 1n
vmeter_out copy 0 dc 0

.control
dc vin 0.65 1.1501 0.25
let copy_input = v(in)
let copy_string = i(vmeter_string)
let copy_out = i(vmeter_out)
let copy_expected = copy_input/600k
set copy_count = 3
.endc
.include ../../benches/measure/copy_ratio.inc

* Take the worst from a sweep in the other order
.control
dc vin 1.15 0.6499 -0.25
let copy_input = v(in)
let copy_string = i(vmeter_string)
let copy_out = i(vmeter_out)
let copy_expected = copy_input/600k
.endc
.include ../../benches/measure/copy_ratio.inc

* Refuse a string current far from the expected one
.control
let copy_expected = copy_input/300k
.endc
.include ../../benches/measure/copy_ratio.inc

* Refuse a sweep short of a point
.control
set copy_count = 4
let copy_expected = copy_input/600k
.endc
.include ../../benches/measure/copy_ratio.inc
.end
