* Trim range converters

* Supply, inputs at both ends of the span and bench reference
vsupply supply 0 {vdd}
vlow low_source 0 dc 0.65
vhigh high_source 0 dc 1.15
vreference reference 0 dc 1.2

* Gain code from the index for both converters, offset code from the index for the high one
xdecode_gain supply 0 index sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7
+ sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0
+ sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10
+ sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3
+ sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11
+ sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 tap_decode
xdecode_offset supply 0 index offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4
+ offset_trim_5 offset_trim_6 offset_trim_b_0 offset_trim_b_1 offset_trim_b_2 offset_trim_b_3
+ offset_trim_b_4 offset_trim_b_5 offset_trim_b_6 trim_decode

* Converter at 0.65 V, offset code 0 and decision 0
relectrode_low low_source in_low 10meg
celectrode_low in_low 0 20p
rreference_low reference ref_low 100
xmodulator_low supply 0 in_low ref_low sig_out_low dac_sig_low ref_out_low dac_iref_low sum_low
+ sum_low sum_low dump_low dump_low bias_low bias_low 0 supply 0 supply supply 0 sel_lo_0 sel_lo_1
+ sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3
+ sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5
+ sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15
+ sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8
+ sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 0 0 0 0 0 0 0
+ supply supply supply supply supply supply supply held_modulator
vmeter_sig_low sig_out_low dac_sig_low 0
vmeter_ref_low ref_out_low dac_iref_low 0

* Converter at 1.15 V, with the offset code stepped and every DAC pin on sum and dump metered
relectrode_high high_source in_high 10meg
celectrode_high in_high 0 20p
rreference_high reference ref_high 100
xmodulator_high supply 0 in_high ref_high sig_out_high dac_sig_high ref_out_high dac_iref_high
+ dac_sum_high offset_sum_high sum_high dac_dump_high dump_high bias_high bias_high d_high d_b_high
+ 0 supply supply 0 sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7
+ sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0
+ sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10
+ sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3
+ sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11
+ sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 offset_trim_0 offset_trim_1 offset_trim_2
+ offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6 offset_trim_b_0 offset_trim_b_1
+ offset_trim_b_2 offset_trim_b_3 offset_trim_b_4 offset_trim_b_5 offset_trim_b_6 held_modulator
vmeter_sig_high sig_out_high dac_sig_high 0
vmeter_ref_high ref_out_high dac_iref_high 0
vmeter_dac_sum_high dac_sum_high sum_high 0
vmeter_offset_high offset_sum_high sum_high 0
vmeter_dac_dump_high dac_dump_high dump_high 0
