dac unit ratios
* Supply through its source resistance
vsupply supply 0 {vdd}
rsupply supply rail 10

* Reference current, 2 uA from a 10 Gohm source through a meter
iref_source 0 ref_source 2u
rref_source ref_source 0 10g
vmeter_iref ref_source iref dc 0

* Signal current of an electrode at 0.9 V, 1.5 uA from a 10 Gohm source through a meter
* Feed sig from a high impedance, as the converter does, because a voltage source there would
* draw part of the fixed current through the closed signal switch once the sum wiring has
* resistance.
isig_source 0 sig_source 1.5u
rsig_source sig_source 0 10g
vmeter_sig sig_source sig dc 0

* Summing, dump and offset-feed nodes held at 0.9 V, each through its own meter
vhold hold 0 dc 0.9
vmeter_sum hold sum dc 0
vmeter_dump hold dump dc 0
vmeter_iunit hold iunit dc 0

* Decision and reset low, each line through 1 kohm
vlow low 0 dc 0
vhigh high 0 dc {vdd}
rd low d 1k
rd_b high d_b 1k
rrst low rst 1k
rrst_b high rst_b 1k

* With d low and reset released, sum takes the fixed group and the signal, and dump the
* steered group
xdac rail 0 iref sum dump sig d d_b rst rst_b iunit dac

.control
set num_threads=1

* Tighten the tolerances, because the error sought is some ppm of 100 nA units
option reltol=1e-7 abstol=1e-16 vntol=1e-10
op

* Read each group's current against the diode's
let diode = i(vmeter_iref)
let signal = i(vmeter_sig)
let fixed = i(vmeter_sum) + signal
let steered = i(vmeter_dump)
echo diode $&diode A, fixed $&fixed A, steered $&steered A
echo signal $&signal A, offset feed $&i(vmeter_iunit) A

* Fail the run unless both bench currents arrived
if diode < 1.9e-6 | diode > 2.1e-6 | signal < 1.4e-6
  echo the operating point is not the one measured
  quit 1
end
let unit_diode = diode
let unit_fixed = fixed
let unit_steered = steered

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/unit_ratio.inc
.end
