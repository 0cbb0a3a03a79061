offset DAC zero over supply and temperature
.include ../spice/front_end.spice
.include ../build/logic/trim_decoder.spice

* Supply and bias
vsupply supply 0 {vdd}
xbias supply 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Electrode at 0.9 V and bench reference
vel electrode 0 dc 0.9
rel electrode vin 10meg
cel vin 0 20p
vref_source ref_source 0 dc 1.2
rref_source ref_source vref 100

* Trim pins through 1 kohm, both codes 0
* offset_low high gives offset code +63, offset_sign high gives -64.
vtrim_low trim_low 0 dc 0
voffset_low offset_low 0 dc 0
voffset_sign offset_sign 0 dc 0
rgain_trim_0 trim_low gain_trim_0 1k
rgain_trim_1 trim_low gain_trim_1 1k
rgain_trim_2 trim_low gain_trim_2 1k
rgain_trim_3 trim_low gain_trim_3 1k
rgain_trim_4 trim_low gain_trim_4 1k
rgain_trim_5 trim_low gain_trim_5 1k
rgain_trim_6 trim_low gain_trim_6 1k
roffset_trim_0 offset_low offset_trim_0 1k
roffset_trim_1 offset_low offset_trim_1 1k
roffset_trim_2 offset_low offset_trim_2 1k
roffset_trim_3 offset_low offset_trim_3 1k
roffset_trim_4 offset_low offset_trim_4 1k
roffset_trim_5 offset_low offset_trim_5 1k
roffset_trim_6 offset_sign offset_trim_6 1k
xtrim_decoder gain_trim_0 gain_trim_1 gain_trim_2 gain_trim_3 gain_trim_4 gain_trim_5 gain_trim_6
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6
+ supply 0 trim_decoder

* Converters at gain code 0
xfront_end supply 0 vin vref ib_sig ib_ref sig_out ref_out
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15
+ front_end

* Reference DAC, decision and reset held at 0 through 1 kohm
vlogic_low logic_low 0 dc 0
vlogic_high logic_high 0 dc {vdd}
rd logic_low d 1k
rd_b logic_high d_b 1k
rrst logic_low rst 1k
rrst_b logic_high rst_b 1k
vmeter_ref ref_out dac_iref dc 0
xdac supply 0 dac_iref dac_sum dump sig_out d d_b rst rst_b iunit dac
vmeter_dac dac_sum sum dc 0

* Offset DAC with a meter on its current into sum
xoffset_dac supply 0 iunit offset_sum dump offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3
+ offset_trim_4 offset_trim_5 offset_trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5
+ trim_b_6 offset_dac
vmeter_offset offset_sum sum dc 0

* First integrator, its loop closed at DC by an inductor from x1 to sum
xintegrator1 supply 0 ib_int1 vcm sum x1 rst rst_b integrator1
lhold sum x1 1

* Second integrator as the load of x1, held in reset so that it has an operating point
rhold logic_high hold 1k
rhold_b logic_low hold_b 1k
xintegrator2 supply 0 ib_int2 vcm x1 x2 hold hold_b integrator2

* Common mode and dump node
xvcm supply 0 ib_vcm vcm dump vcm

* Probe of the analysis temperature
btemperature temperature 0 v = temper

.control
set num_threads=1

* The zero is a few hundredths of a 0.58 nA step, far below the default tolerance
* Skip the direct Newton attempt, which never converges through the converters' pass stacks,
* and cap each gmin step at 15 iterations, which saves a third of the iterations (itl2).
option reltol=1e-6 abstol=1e-15 noopiter itl2=15

* Measure both ends of the range at the corner's own supply and temperature
let value = @vsupply[dc]
set nominal_vdd = $&value
alter voffset_sign dc = $nominal_vdd
op
let value = i(vmeter_offset)
set drift_ends = ( $&value )
let value = v(temperature)
set nominal_temp = $&value
alter voffset_sign dc = 0
alter voffset_low dc = $nominal_vdd
op
let value = i(vmeter_offset)
set drift_ends = ( $drift_ends $&value )
alter voffset_low dc = 0

* Read the zero and the sink cascode's margin at the corner, 1.7 V, 1.9 V, 0 C and 70 C
set drift_offsets = ( )
set drift_references = ( )
set drift_margins = ( )
set drift_held = 1
foreach case 0 1 2 3 4
  set case_vdd = $nominal_vdd
  set case_temp = $nominal_temp
  if $case = 1
    set case_vdd = 1.7
  end
  if $case = 2
    set case_vdd = 1.9
  end
  if $case = 3
    set case_temp = 0
  end
  if $case = 4
    set case_temp = 70
  end
  alter vsupply dc = $case_vdd
  option temp = $case_temp
  op
  let offset = i(vmeter_offset)
  let reference = i(vmeter_ref)
  let margin = (@m.xoffset_dac.xmkoc.msky130_fd_pr__nfet_01v8[vds] - @m.xoffset_dac.xmkoc.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let feed = v(supply) - v(xoffset_dac.k)
  let bits = v(supply) - v(sum)
  let hold = (v(sum) - v(vcm)) * 1000
  let check_temp = v(temperature)
  let check_vdd = v(supply)
  echo "offset zero: $&check_vdd V, $&check_temp C, cascode margin $&margin mV, feed group $&feed V and bits $&bits V across, sum $&hold mV from vcm"
  set drift_offsets = ( $drift_offsets $&offset )
  set drift_references = ( $drift_references $&reference )
  set drift_margins = ( $drift_margins $&margin )

  * Fail a case whose integrator lost sum or whose supply or temperature did not take
  if (abs(hold) > 10) | (abs(check_temp - $case_temp) > 1e-6) | (abs(check_vdd - $case_vdd) > 1e-9)
    set drift_held = 0
  end
end

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include offset_zero/drift.inc
.end
