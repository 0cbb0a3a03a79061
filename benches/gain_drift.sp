converter gain drift
.include held_modulator.inc
.include ../build/logic/trim_decoder.spice
.include three_codes.inc

.option klu

.control
save i(vmeter_sig_m64) i(vmeter_sig_z0) i(vmeter_sig_p63) i(vmeter_ref_m64) i(vmeter_ref_z0) i(vmeter_ref_p63)

* Sweep both ends of the input span at 0 C and at 70 C
* Tighten the tolerance far below the default, because the drift sought is some ppm.
* Skip the direct Newton attempt, which never converges through the converters' pass stacks,
* and cap each gmin step at 15 iterations, which saves a third of the iterations (itl2).
option reltol=1e-6 abstol=1e-15 noopiter itl2=15
dc velectrode 0.65 1.15 0.5 temp 0 70 70
foreach code m64 z0 p63
  let drift_signal_$code = i(vmeter_sig_$code)
  let drift_reference_$code = i(vmeter_ref_$code)
end
set drift_names = ( m64 z0 p63 )
set drift_span_v = 0.5

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/drift.inc
.end
