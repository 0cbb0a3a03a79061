* Signal converters at gain codes -64, 0 and +63

* Supply, electrode and bench reference
vsupply supply 0 {vdd}
velectrode electrode 0 dc 0.9
vreference reference 0 dc 1.2

* Logic levels of the trim pins and held controls
vlogic_low logic_low 0 dc 0
vlogic_high logic_high 0 dc {vdd}

* Gain code -64, each converter copy metered into the DAC
relectrode_m64 electrode in_m64 10meg
celectrode_m64 in_m64 0 20p
rreference_m64 reference ref_m64 100

* Trim pins through 1 kohm, offset code 0
rgain_trim_0_m64 logic_low gain_trim_0_m64 1k
rgain_trim_1_m64 logic_low gain_trim_1_m64 1k
rgain_trim_2_m64 logic_low gain_trim_2_m64 1k
rgain_trim_3_m64 logic_low gain_trim_3_m64 1k
rgain_trim_4_m64 logic_low gain_trim_4_m64 1k
rgain_trim_5_m64 logic_low gain_trim_5_m64 1k
rgain_trim_6_m64 logic_high gain_trim_6_m64 1k
roffset_trim_0_m64 logic_low offset_trim_0_m64 1k
roffset_trim_1_m64 logic_low offset_trim_1_m64 1k
roffset_trim_2_m64 logic_low offset_trim_2_m64 1k
roffset_trim_3_m64 logic_low offset_trim_3_m64 1k
roffset_trim_4_m64 logic_low offset_trim_4_m64 1k
roffset_trim_5_m64 logic_low offset_trim_5_m64 1k
roffset_trim_6_m64 logic_low offset_trim_6_m64 1k
xdecoder_m64 gain_trim_0_m64 gain_trim_1_m64 gain_trim_2_m64 gain_trim_3_m64 gain_trim_4_m64
+ gain_trim_5_m64 gain_trim_6_m64 offset_trim_0_m64 offset_trim_1_m64 offset_trim_2_m64
+ offset_trim_3_m64 offset_trim_4_m64 offset_trim_5_m64 offset_trim_6_m64 sel_lo_0_m64 sel_lo_1_m64
+ sel_lo_2_m64 sel_lo_3_m64 sel_lo_4_m64 sel_lo_5_m64 sel_lo_6_m64 sel_lo_7_m64 sel_lo_b_0_m64
+ sel_lo_b_1_m64 sel_lo_b_2_m64 sel_lo_b_3_m64 sel_lo_b_4_m64 sel_lo_b_5_m64 sel_lo_b_6_m64
+ sel_lo_b_7_m64 sel_hi_0_m64 sel_hi_1_m64 sel_hi_2_m64 sel_hi_3_m64 sel_hi_4_m64 sel_hi_5_m64
+ sel_hi_6_m64 sel_hi_7_m64 sel_hi_8_m64 sel_hi_9_m64 sel_hi_10_m64 sel_hi_11_m64 sel_hi_12_m64
+ sel_hi_13_m64 sel_hi_14_m64 sel_hi_15_m64 sel_hi_b_0_m64 sel_hi_b_1_m64 sel_hi_b_2_m64
+ sel_hi_b_3_m64 sel_hi_b_4_m64 sel_hi_b_5_m64 sel_hi_b_6_m64 sel_hi_b_7_m64 sel_hi_b_8_m64
+ sel_hi_b_9_m64 sel_hi_b_10_m64 sel_hi_b_11_m64 sel_hi_b_12_m64 sel_hi_b_13_m64 sel_hi_b_14_m64
+ sel_hi_b_15_m64 trim_b_0_m64 trim_b_1_m64 trim_b_2_m64 trim_b_3_m64 trim_b_4_m64 trim_b_5_m64
+ trim_b_6_m64 supply 0 trim_decoder

* Decision and reset low, integrators held, each through 1 kohm
rd_m64 logic_low d_m64 1k
rd_b_m64 logic_high d_b_m64 1k
rrst_m64 logic_low rst_m64 1k
rrst_b_m64 logic_high rst_b_m64 1k
rhold_m64 logic_high hold_m64 1k
rhold_b_m64 logic_low hold_b_m64 1k
xmodulator_m64 supply 0 in_m64 ref_m64 sig_out_m64 dac_sig_m64 ref_out_m64 dac_iref_m64 sum_m64
+ sum_m64 sum_m64 dump_m64 dump_m64 bias_m64 bias_m64 d_m64 d_b_m64 rst_m64 rst_b_m64 hold_m64
+ hold_b_m64 sel_lo_0_m64 sel_lo_1_m64 sel_lo_2_m64 sel_lo_3_m64 sel_lo_4_m64 sel_lo_5_m64
+ sel_lo_6_m64 sel_lo_7_m64 sel_lo_b_0_m64 sel_lo_b_1_m64 sel_lo_b_2_m64 sel_lo_b_3_m64
+ sel_lo_b_4_m64 sel_lo_b_5_m64 sel_lo_b_6_m64 sel_lo_b_7_m64 sel_hi_0_m64 sel_hi_1_m64 sel_hi_2_m64
+ sel_hi_3_m64 sel_hi_4_m64 sel_hi_5_m64 sel_hi_6_m64 sel_hi_7_m64 sel_hi_8_m64 sel_hi_9_m64
+ sel_hi_10_m64 sel_hi_11_m64 sel_hi_12_m64 sel_hi_13_m64 sel_hi_14_m64 sel_hi_15_m64 sel_hi_b_0_m64
+ sel_hi_b_1_m64 sel_hi_b_2_m64 sel_hi_b_3_m64 sel_hi_b_4_m64 sel_hi_b_5_m64 sel_hi_b_6_m64
+ sel_hi_b_7_m64 sel_hi_b_8_m64 sel_hi_b_9_m64 sel_hi_b_10_m64 sel_hi_b_11_m64 sel_hi_b_12_m64
+ sel_hi_b_13_m64 sel_hi_b_14_m64 sel_hi_b_15_m64 offset_trim_0_m64 offset_trim_1_m64
+ offset_trim_2_m64 offset_trim_3_m64 offset_trim_4_m64 offset_trim_5_m64 offset_trim_6_m64
+ trim_b_0_m64 trim_b_1_m64 trim_b_2_m64 trim_b_3_m64 trim_b_4_m64 trim_b_5_m64 trim_b_6_m64
+ held_modulator
vmeter_sig_m64 sig_out_m64 dac_sig_m64 0
vmeter_ref_m64 ref_out_m64 dac_iref_m64 0

* Gain code 0, each converter copy metered into the DAC
relectrode_z0 electrode in_z0 10meg
celectrode_z0 in_z0 0 20p
rreference_z0 reference ref_z0 100

* Trim pins through 1 kohm, offset code 0
rgain_trim_0_z0 logic_low gain_trim_0_z0 1k
rgain_trim_1_z0 logic_low gain_trim_1_z0 1k
rgain_trim_2_z0 logic_low gain_trim_2_z0 1k
rgain_trim_3_z0 logic_low gain_trim_3_z0 1k
rgain_trim_4_z0 logic_low gain_trim_4_z0 1k
rgain_trim_5_z0 logic_low gain_trim_5_z0 1k
rgain_trim_6_z0 logic_low gain_trim_6_z0 1k
roffset_trim_0_z0 logic_low offset_trim_0_z0 1k
roffset_trim_1_z0 logic_low offset_trim_1_z0 1k
roffset_trim_2_z0 logic_low offset_trim_2_z0 1k
roffset_trim_3_z0 logic_low offset_trim_3_z0 1k
roffset_trim_4_z0 logic_low offset_trim_4_z0 1k
roffset_trim_5_z0 logic_low offset_trim_5_z0 1k
roffset_trim_6_z0 logic_low offset_trim_6_z0 1k
xdecoder_z0 gain_trim_0_z0 gain_trim_1_z0 gain_trim_2_z0 gain_trim_3_z0 gain_trim_4_z0
+ gain_trim_5_z0 gain_trim_6_z0 offset_trim_0_z0 offset_trim_1_z0 offset_trim_2_z0 offset_trim_3_z0
+ offset_trim_4_z0 offset_trim_5_z0 offset_trim_6_z0 sel_lo_0_z0 sel_lo_1_z0 sel_lo_2_z0 sel_lo_3_z0
+ sel_lo_4_z0 sel_lo_5_z0 sel_lo_6_z0 sel_lo_7_z0 sel_lo_b_0_z0 sel_lo_b_1_z0 sel_lo_b_2_z0
+ sel_lo_b_3_z0 sel_lo_b_4_z0 sel_lo_b_5_z0 sel_lo_b_6_z0 sel_lo_b_7_z0 sel_hi_0_z0 sel_hi_1_z0
+ sel_hi_2_z0 sel_hi_3_z0 sel_hi_4_z0 sel_hi_5_z0 sel_hi_6_z0 sel_hi_7_z0 sel_hi_8_z0 sel_hi_9_z0
+ sel_hi_10_z0 sel_hi_11_z0 sel_hi_12_z0 sel_hi_13_z0 sel_hi_14_z0 sel_hi_15_z0 sel_hi_b_0_z0
+ sel_hi_b_1_z0 sel_hi_b_2_z0 sel_hi_b_3_z0 sel_hi_b_4_z0 sel_hi_b_5_z0 sel_hi_b_6_z0 sel_hi_b_7_z0
+ sel_hi_b_8_z0 sel_hi_b_9_z0 sel_hi_b_10_z0 sel_hi_b_11_z0 sel_hi_b_12_z0 sel_hi_b_13_z0
+ sel_hi_b_14_z0 sel_hi_b_15_z0 trim_b_0_z0 trim_b_1_z0 trim_b_2_z0 trim_b_3_z0 trim_b_4_z0
+ trim_b_5_z0 trim_b_6_z0 supply 0 trim_decoder

* Decision and reset low, integrators held, each through 1 kohm
rd_z0 logic_low d_z0 1k
rd_b_z0 logic_high d_b_z0 1k
rrst_z0 logic_low rst_z0 1k
rrst_b_z0 logic_high rst_b_z0 1k
rhold_z0 logic_high hold_z0 1k
rhold_b_z0 logic_low hold_b_z0 1k
xmodulator_z0 supply 0 in_z0 ref_z0 sig_out_z0 dac_sig_z0 ref_out_z0 dac_iref_z0 sum_z0 sum_z0
+ sum_z0 dump_z0 dump_z0 bias_z0 bias_z0 d_z0 d_b_z0 rst_z0 rst_b_z0 hold_z0 hold_b_z0 sel_lo_0_z0
+ sel_lo_1_z0 sel_lo_2_z0 sel_lo_3_z0 sel_lo_4_z0 sel_lo_5_z0 sel_lo_6_z0 sel_lo_7_z0 sel_lo_b_0_z0
+ sel_lo_b_1_z0 sel_lo_b_2_z0 sel_lo_b_3_z0 sel_lo_b_4_z0 sel_lo_b_5_z0 sel_lo_b_6_z0 sel_lo_b_7_z0
+ sel_hi_0_z0 sel_hi_1_z0 sel_hi_2_z0 sel_hi_3_z0 sel_hi_4_z0 sel_hi_5_z0 sel_hi_6_z0 sel_hi_7_z0
+ sel_hi_8_z0 sel_hi_9_z0 sel_hi_10_z0 sel_hi_11_z0 sel_hi_12_z0 sel_hi_13_z0 sel_hi_14_z0
+ sel_hi_15_z0 sel_hi_b_0_z0 sel_hi_b_1_z0 sel_hi_b_2_z0 sel_hi_b_3_z0 sel_hi_b_4_z0 sel_hi_b_5_z0
+ sel_hi_b_6_z0 sel_hi_b_7_z0 sel_hi_b_8_z0 sel_hi_b_9_z0 sel_hi_b_10_z0 sel_hi_b_11_z0
+ sel_hi_b_12_z0 sel_hi_b_13_z0 sel_hi_b_14_z0 sel_hi_b_15_z0 offset_trim_0_z0 offset_trim_1_z0
+ offset_trim_2_z0 offset_trim_3_z0 offset_trim_4_z0 offset_trim_5_z0 offset_trim_6_z0 trim_b_0_z0
+ trim_b_1_z0 trim_b_2_z0 trim_b_3_z0 trim_b_4_z0 trim_b_5_z0 trim_b_6_z0 held_modulator
vmeter_sig_z0 sig_out_z0 dac_sig_z0 0
vmeter_ref_z0 ref_out_z0 dac_iref_z0 0

* Gain code +63, each converter copy metered into the DAC
relectrode_p63 electrode in_p63 10meg
celectrode_p63 in_p63 0 20p
rreference_p63 reference ref_p63 100

* Trim pins through 1 kohm, offset code 0
rgain_trim_0_p63 logic_high gain_trim_0_p63 1k
rgain_trim_1_p63 logic_high gain_trim_1_p63 1k
rgain_trim_2_p63 logic_high gain_trim_2_p63 1k
rgain_trim_3_p63 logic_high gain_trim_3_p63 1k
rgain_trim_4_p63 logic_high gain_trim_4_p63 1k
rgain_trim_5_p63 logic_high gain_trim_5_p63 1k
rgain_trim_6_p63 logic_low gain_trim_6_p63 1k
roffset_trim_0_p63 logic_low offset_trim_0_p63 1k
roffset_trim_1_p63 logic_low offset_trim_1_p63 1k
roffset_trim_2_p63 logic_low offset_trim_2_p63 1k
roffset_trim_3_p63 logic_low offset_trim_3_p63 1k
roffset_trim_4_p63 logic_low offset_trim_4_p63 1k
roffset_trim_5_p63 logic_low offset_trim_5_p63 1k
roffset_trim_6_p63 logic_low offset_trim_6_p63 1k
xdecoder_p63 gain_trim_0_p63 gain_trim_1_p63 gain_trim_2_p63 gain_trim_3_p63 gain_trim_4_p63
+ gain_trim_5_p63 gain_trim_6_p63 offset_trim_0_p63 offset_trim_1_p63 offset_trim_2_p63
+ offset_trim_3_p63 offset_trim_4_p63 offset_trim_5_p63 offset_trim_6_p63 sel_lo_0_p63 sel_lo_1_p63
+ sel_lo_2_p63 sel_lo_3_p63 sel_lo_4_p63 sel_lo_5_p63 sel_lo_6_p63 sel_lo_7_p63 sel_lo_b_0_p63
+ sel_lo_b_1_p63 sel_lo_b_2_p63 sel_lo_b_3_p63 sel_lo_b_4_p63 sel_lo_b_5_p63 sel_lo_b_6_p63
+ sel_lo_b_7_p63 sel_hi_0_p63 sel_hi_1_p63 sel_hi_2_p63 sel_hi_3_p63 sel_hi_4_p63 sel_hi_5_p63
+ sel_hi_6_p63 sel_hi_7_p63 sel_hi_8_p63 sel_hi_9_p63 sel_hi_10_p63 sel_hi_11_p63 sel_hi_12_p63
+ sel_hi_13_p63 sel_hi_14_p63 sel_hi_15_p63 sel_hi_b_0_p63 sel_hi_b_1_p63 sel_hi_b_2_p63
+ sel_hi_b_3_p63 sel_hi_b_4_p63 sel_hi_b_5_p63 sel_hi_b_6_p63 sel_hi_b_7_p63 sel_hi_b_8_p63
+ sel_hi_b_9_p63 sel_hi_b_10_p63 sel_hi_b_11_p63 sel_hi_b_12_p63 sel_hi_b_13_p63 sel_hi_b_14_p63
+ sel_hi_b_15_p63 trim_b_0_p63 trim_b_1_p63 trim_b_2_p63 trim_b_3_p63 trim_b_4_p63 trim_b_5_p63
+ trim_b_6_p63 supply 0 trim_decoder

* Decision and reset low, integrators held, each through 1 kohm
rd_p63 logic_low d_p63 1k
rd_b_p63 logic_high d_b_p63 1k
rrst_p63 logic_low rst_p63 1k
rrst_b_p63 logic_high rst_b_p63 1k
rhold_p63 logic_high hold_p63 1k
rhold_b_p63 logic_low hold_b_p63 1k
xmodulator_p63 supply 0 in_p63 ref_p63 sig_out_p63 dac_sig_p63 ref_out_p63 dac_iref_p63 sum_p63
+ sum_p63 sum_p63 dump_p63 dump_p63 bias_p63 bias_p63 d_p63 d_b_p63 rst_p63 rst_b_p63 hold_p63
+ hold_b_p63 sel_lo_0_p63 sel_lo_1_p63 sel_lo_2_p63 sel_lo_3_p63 sel_lo_4_p63 sel_lo_5_p63
+ sel_lo_6_p63 sel_lo_7_p63 sel_lo_b_0_p63 sel_lo_b_1_p63 sel_lo_b_2_p63 sel_lo_b_3_p63
+ sel_lo_b_4_p63 sel_lo_b_5_p63 sel_lo_b_6_p63 sel_lo_b_7_p63 sel_hi_0_p63 sel_hi_1_p63 sel_hi_2_p63
+ sel_hi_3_p63 sel_hi_4_p63 sel_hi_5_p63 sel_hi_6_p63 sel_hi_7_p63 sel_hi_8_p63 sel_hi_9_p63
+ sel_hi_10_p63 sel_hi_11_p63 sel_hi_12_p63 sel_hi_13_p63 sel_hi_14_p63 sel_hi_15_p63 sel_hi_b_0_p63
+ sel_hi_b_1_p63 sel_hi_b_2_p63 sel_hi_b_3_p63 sel_hi_b_4_p63 sel_hi_b_5_p63 sel_hi_b_6_p63
+ sel_hi_b_7_p63 sel_hi_b_8_p63 sel_hi_b_9_p63 sel_hi_b_10_p63 sel_hi_b_11_p63 sel_hi_b_12_p63
+ sel_hi_b_13_p63 sel_hi_b_14_p63 sel_hi_b_15_p63 offset_trim_0_p63 offset_trim_1_p63
+ offset_trim_2_p63 offset_trim_3_p63 offset_trim_4_p63 offset_trim_5_p63 offset_trim_6_p63
+ trim_b_0_p63 trim_b_1_p63 trim_b_2_p63 trim_b_3_p63 trim_b_4_p63 trim_b_5_p63 trim_b_6_p63
+ held_modulator
vmeter_sig_p63 sig_out_p63 dac_sig_p63 0
vmeter_ref_p63 ref_out_p63 dac_iref_p63 0

