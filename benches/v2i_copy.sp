v2i copy ratio
* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 10
ibias vdd ibias 0.5u
rbias vdd ibias 10g

* Electrode source with its impedance
velectrode electrode 0 0.9
rsource electrode vin 10meg
csource vin 0 20p

* Converter sensing the string's head apart from its force point, as the reference converter runs
xdut vdd 0 ibias vin string top out v2i

* String stand-in, about 600 kohm as the string at its middle tap
vmeter_string top string 0
xstring string 0 0 sky130_fd_pr__res_high_po_1p41 L=2600 mult=1 m=1

* Summing node held at its level
vmeter_out out sum 0
vsum sum 0 0.85

.control
set num_threads=1
save i(vmeter_string) i(vmeter_out) v(electrode)

* Sweep the three inputs
* Tighten the tolerance, because the error sought is some ppm of the current.
option reltol=1e-6 abstol=1e-15
dc velectrode 0.65 1.1501 0.25
let copy_input = v(electrode)
let copy_string = i(vmeter_string)
let copy_out = i(vmeter_out)
let copy_expected = copy_input/600k
set copy_count = 3

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/copy_ratio.inc
.end
