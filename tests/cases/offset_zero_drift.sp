offset DAC zeros with known movements
r1 a 0 1k
v1 a 0 dc 1

.control
op

* Supply move larger, 0.18 mV in steps of 0.348 mV, and the least margin at 1.7 V
* The ends are 127 steps of 0.58 nA apart on a 2 uA reference.
echo scenario supply
set drift_ends = ( -37.12e-9 36.54e-9 )
set drift_offsets = ( 0 -0.2e-9 0.1e-9 0 0.05e-9 )
set drift_references = ( 2e-6 2e-6 2e-6 2e-6 2e-6 )
set drift_margins = ( 300 250 400 310 290 )
set drift_held = 1
.endc
.include ../../benches/offset_zero/drift.inc

.control

* Temperature move larger, 0.16 mV with the cold case on a 2.4 uA reference, least margin at 70 C
echo scenario temperature
set drift_offsets = ( 0 0.01e-9 0 0.2e-9 -0.1e-9 )
set drift_references = ( 2e-6 2e-6 2e-6 2.4e-6 2e-6 )
set drift_margins = ( 300 400 350 320 120 )
.endc
.include ../../benches/offset_zero/drift.inc

.control

* Ends swapped, so the step falls
echo scenario swapped
set drift_ends = ( 36.54e-9 -37.12e-9 )
.endc
.include ../../benches/offset_zero/drift.inc

.control

* A case that lost its operating point
echo scenario lost
set drift_ends = ( -37.12e-9 36.54e-9 )
set drift_held = 0
.endc
.include ../../benches/offset_zero/drift.inc

.control

* One case short
echo scenario short
set drift_held = 1
set drift_offsets = ( 0 0.01e-9 0 0.2e-9 )
.endc
.include ../../benches/offset_zero/drift.inc

.control

* A garbled current
echo scenario garbled
set drift_offsets = ( 0 0.01e-9 0 x -0.1e-9 )
.endc
.include ../../benches/offset_zero/drift.inc

.control

* No margins at all
echo scenario missing
set drift_offsets = ( 0 0.01e-9 0 0.2e-9 -0.1e-9 )
unset drift_margins
.endc
.include ../../benches/offset_zero/drift.inc
.end
