unit ratios of known currents
* Group currents as 1.2 V over resistors: diode 2 uA, fixed 0.6 uA less 0.5%, steered 1.9 uA
* plus 1%, so the worst error is the steered group's 1%.
vbias bias 0 dc 1.2
rdiode bias diode 600k
vmeter_diode diode 0 dc 0
rfixed bias fixed {1.2/(0.6e-6*0.995)}
vmeter_fixed fixed 0 dc 0
rsteered bias steered {1.2/(1.9e-6*1.01)}
vmeter_steered steered 0 dc 0

.control
op
let unit_diode = i(vmeter_diode)
let unit_fixed = i(vmeter_fixed)
let unit_steered = i(vmeter_steered)
.endc
.include ../../benches/measure/unit_ratio.inc

* Swap the errors between the groups
.control
let unit_fixed = 0.6e-6*1.02
let unit_steered = 1.9e-6*0.997
.endc
.include ../../benches/measure/unit_ratio.inc

* Refuse a group that sources current
.control
let unit_steered = -1.9e-6
.endc
.include ../../benches/measure/unit_ratio.inc

* Refuse a sweep in place of one current
.control
let unit_steered = vector(3)
.endc
.include ../../benches/measure/unit_ratio.inc
.end
