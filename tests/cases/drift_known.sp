gain drift of resistors with a known temperature coefficient
* Each signal current is the input over a resistor of tc1 per kelvin from 27 C, and each reference
* 1.2 V over a resistor with none, so the gain changes by (1 + 43 tc1)/(1 - 27 tc1) - 1 in
* magnitude.
vin in 0 dc 0.65
vref ref 0 dc 1.2
rsig_slow in sig_slow 600k tc1=1e-4
vmeter_sig_slow sig_slow 0 dc 0
rref_slow ref ref_slow 600k
vmeter_ref_slow ref_slow 0 dc 0
rsig_fast in sig_fast 600k tc1=-4e-4
vmeter_sig_fast sig_fast 0 dc 0
rref_fast ref ref_fast 600k
vmeter_ref_fast ref_fast 0 dc 0

.control
dc vin 0.65 1.15 0.5 temp 0 70 70
set drift_span_v = 0.5
foreach name slow fast
  let drift_signal_$name = i(vmeter_sig_$name)
  let drift_reference_$name = i(vmeter_ref_$name)
end
set drift_names = ( slow fast )
.endc
.include ../../benches/measure/drift.inc

* Take the worst in the other order
.control
set drift_names = ( fast slow )
.endc
.include ../../benches/measure/drift.inc

* Refuse a converter with no currents
.control
set drift_names = ( slow absent )
.endc
.include ../../benches/measure/drift.inc

* Refuse a sweep of one temperature
.control
dc vin 0.65 1.15 0.5
let drift_signal_short = i(vmeter_sig_slow)
let drift_reference_short = i(vmeter_ref_slow)
set drift_names = ( short )
.endc
.include ../../benches/measure/drift.inc
.end
