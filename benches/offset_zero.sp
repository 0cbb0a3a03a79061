offset DAC zero over supply and temperature
.include ../spice/front_end.spice

* Supply and bias
vsupply supply 0 {vdd}
xbias supply 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Electrode at 0.9 V and bench reference
vel electrode 0 dc 0.9
rel electrode vin 10meg
cel vin 0 20p
vref_source ref_source 0 dc 1.2
rref_source ref_source vref 100

* Converters at gain code 0, selects tied to the rails
xfront_end supply 0 vin vref ib_sig ib_ref sig_out ref_out
+ supply 0 0 0 0 0 0 0 0 supply supply supply supply supply supply supply
+ 0 0 0 0 0 0 0 0 supply 0 0 0 0 0 0 0
+ supply supply supply supply supply supply supply supply 0 supply supply supply supply supply supply supply
+ front_end

* Reference DAC, decision and reset held at 0
vmeter_ref ref_out dac_iref dc 0
xdac supply 0 dac_iref dac_sum dump sig_out 0 supply 0 supply iunit dac
vmeter_dac dac_sum sum dc 0

* Trim word from two select lines, code 0 with both low
* code_low high gives code +63, code_sign high gives code -64
vcode_low code_low 0 dc 0
vcode_sign code_sign 0 dc 0
btrim0 trim0 0 v = v(supply) * v(code_low)
btrim1 trim1 0 v = v(supply) * v(code_low)
btrim2 trim2 0 v = v(supply) * v(code_low)
btrim3 trim3 0 v = v(supply) * v(code_low)
btrim4 trim4 0 v = v(supply) * v(code_low)
btrim5 trim5 0 v = v(supply) * v(code_low)
btrim6 trim6 0 v = v(supply) * v(code_sign)
btrim_b0 trim_b0 0 v = v(supply) * (1 - v(code_low))
btrim_b1 trim_b1 0 v = v(supply) * (1 - v(code_low))
btrim_b2 trim_b2 0 v = v(supply) * (1 - v(code_low))
btrim_b3 trim_b3 0 v = v(supply) * (1 - v(code_low))
btrim_b4 trim_b4 0 v = v(supply) * (1 - v(code_low))
btrim_b5 trim_b5 0 v = v(supply) * (1 - v(code_low))
btrim_b6 trim_b6 0 v = v(supply) * (1 - v(code_sign))

* Offset DAC with a meter on its current into sum
xoffset_dac supply 0 iunit offset_sum dump trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 offset_dac
vmeter_offset offset_sum sum dc 0

* First integrator, its loop closed at DC by an inductor from x1 to sum
xintegrator1 supply 0 ib_int1 vcm sum x1 0 supply integrator1
lhold sum x1 1

* Second integrator as the load of x1, held in reset so that it has an operating point
xintegrator2 supply 0 ib_int2 vcm x1 x2 supply 0 integrator2

* Common mode and dump node
xvcm supply 0 ib_vcm vcm dump vcm

* Probe of the analysis temperature
btemperature temperature 0 v = temper

.control
set num_threads=1

* The zero is a few hundredths of a 0.58 nA step, far below the default tolerance
option reltol=1e-6 abstol=1e-15

* Measure both ends of the range at the corner's own supply and temperature
alter vcode_sign dc = 1
op
let value = i(vmeter_offset)
set drift_ends = ( $&value )
alter vcode_sign dc = 0
alter vcode_low dc = 1
op
let value = i(vmeter_offset)
set drift_ends = ( $drift_ends $&value )
alter vcode_low dc = 0
let value = v(temperature)
set nominal_temp = $&value
let value = v(supply)
set nominal_vdd = $&value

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
.endc
.include offset_zero/drift.inc
.end
