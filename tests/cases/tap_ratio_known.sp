tap ratios of known voltages
* Units of 1 V and 0.05 V, so the nominal ratios are 16/19.2, 19.2/19.2 and 22.35/19.2. The
* taps read 0.2% high at index 0, exact at 64 and 0.5% low at 127.
vbase base 0 dc 1
vsegment segment 0 dc 0.05
vref ref 0 dc 0.9
vsense_0 sense_0 0 dc {0.9*16/19.2*1.002}
vsense_64 sense_64 0 dc 0.9
vsense_127 sense_127 0 dc {0.9*22.35/19.2*0.995}

.control
op
let tap_base = v(base)
let tap_segment = v(segment)
foreach index 0 64 127
  let tap_sense_$index = v(sense_$index)
  let tap_ref_$index = v(ref)
end
set tap_indices = ( 0 64 127 )
.endc
.include ../../benches/measure/tap_ratio.inc

* Take the worst in the other order
.control
set tap_indices = ( 127 64 0 )
.endc
.include ../../benches/measure/tap_ratio.inc

* Refuse a tap with no voltages
.control
let tap_ref_64 = 0
set tap_indices = ( 0 64 )
.endc
.include ../../benches/measure/tap_ratio.inc
.end
