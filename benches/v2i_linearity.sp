signal converter linearity
.include held_modulator.inc
.include ../build/logic/trim_decoder.spice
.include three_codes.inc

.option klu

.control
save i(vmeter_sig_m64) i(vmeter_sig_z0) i(vmeter_sig_p63) v(in_m64) v(in_z0) v(in_p63)

* Sweep nine inputs from 0.65 V to 1.15 V at each gain code
* Tighten the tolerance, because the error sought is some ppm of the current.
* Skip the direct Newton attempt, which never converges through the converters' pass stacks,
* and cap each gmin step at 15 iterations, which saves a third of the iterations (itl2).
option reltol=1e-6 abstol=1e-15 noopiter itl2=15
dc velectrode 0.65 1.15 0.0625
foreach code m64 z0 p63
  let fit_input_$code = v(in_$code)
  let fit_current_$code = i(vmeter_sig_$code)
end
set fit_names = ( m64 z0 p63 )

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/endpoint_fit.inc
.end
