strings tap ratio
* Supply and select levels, each through a source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 10
von select_high 0 {vdd}
ron select_high on 1k
voff select_low 0 0
roff select_low off 1k

* Gain codes -64, 0 and +63, each on its own copy of the leaf
* Each copy is named by its tap index, the code plus 64, which selects sel_lo[index%8] and
* sel_hi[index/8].
xindex0 vdd 0 0 sig_0 sense_0 ref_0 ref_sense_0
+ off off off off off off off on
+ on on on on on on on off
+ off off off off off off off off off off off off off off off on
+ on on on on on on on on on on on on on on on off
+ strings
xindex64 vdd 0 0 sig_64 sense_64 ref_64 ref_sense_64
+ off off off off off off off on
+ on on on on on on on off
+ off off off off off off off on off off off off off off off off
+ on on on on on on on off on on on on on on on on
+ strings
xindex127 vdd 0 0 sig_127 sense_127 ref_127 ref_sense_127
+ on off off off off off off off
+ off on on on on on on on
+ on off off off off off off off off off off off off off off off
+ off on on on on on on on on on on on on on on on
+ strings

* String currents, 1 uA from a 10 Gohm source as the converter's pass stack gives
isig_0 0 sig_0 1u
rsig_0 sig_0 0 10g
iref_0 0 ref_0 1u
rref_0 ref_0 0 10g
isig_64 0 sig_64 1u
rsig_64 sig_64 0 10g
iref_64 0 ref_64 1u
rref_64 ref_64 0 10g
isig_127 0 sig_127 1u
rsig_127 sig_127 0 10g
iref_127 0 ref_127 1u
rref_127 ref_127 0 10g

* Schematic units at the strings' current, for the nominal ratios
xunit_base unit_base 0 0 sky130_fd_pr__res_high_po_1p41 L=155.125 mult=1 m=1
iunit_base 0 unit_base 1u
runit_base unit_base 0 10g
xunit_segment unit_segment 0 0 sky130_fd_pr__res_high_po_5p73 L=5.063 mult=1 m=1
iunit_segment 0 unit_segment 1u
runit_segment unit_segment 0 10g

.control
set num_threads=1

* Tighten the tolerances, because the error sought is some ppm of 0.6 V
option reltol=1e-7 vntol=1e-10 abstol=1e-16
op

* Hand the units and each tap's voltages to the measurement
let tap_base = v(unit_base)
let tap_segment = v(unit_segment)
echo base unit $&tap_base V, segment $&tap_segment V at 1 uA
foreach index 0 64 127
  let tap_sense_$index = v(sense_$index)
  let tap_ref_$index = v(ref_sense_$index)
end
set tap_indices = ( 0 64 127 )

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/tap_ratio.inc
.end
