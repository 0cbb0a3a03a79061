* Signal converters at gain codes -64, 0 and +63

* Supply, electrode and bench reference
vsupply supply 0 {vdd}
velectrode electrode 0 dc 0.9
vreference reference 0 dc 1.2

* Gain code -64, each converter copy metered into the DAC
relectrode_m64 electrode in_m64 10meg
celectrode_m64 in_m64 0 20p
rreference_m64 reference ref_m64 100
vindex_m64 index_m64 0 dc 0
xdecode_m64 supply 0 index_m64 sel_lo_0_m64 sel_lo_1_m64 sel_lo_2_m64 sel_lo_3_m64 sel_lo_4_m64
+ sel_lo_5_m64 sel_lo_6_m64 sel_lo_7_m64 sel_lo_b_0_m64 sel_lo_b_1_m64 sel_lo_b_2_m64 sel_lo_b_3_m64
+ sel_lo_b_4_m64 sel_lo_b_5_m64 sel_lo_b_6_m64 sel_lo_b_7_m64 sel_hi_0_m64 sel_hi_1_m64 sel_hi_2_m64
+ sel_hi_3_m64 sel_hi_4_m64 sel_hi_5_m64 sel_hi_6_m64 sel_hi_7_m64 sel_hi_8_m64 sel_hi_9_m64
+ sel_hi_10_m64 sel_hi_11_m64 sel_hi_12_m64 sel_hi_13_m64 sel_hi_14_m64 sel_hi_15_m64 sel_hi_b_0_m64
+ sel_hi_b_1_m64 sel_hi_b_2_m64 sel_hi_b_3_m64 sel_hi_b_4_m64 sel_hi_b_5_m64 sel_hi_b_6_m64
+ sel_hi_b_7_m64 sel_hi_b_8_m64 sel_hi_b_9_m64 sel_hi_b_10_m64 sel_hi_b_11_m64 sel_hi_b_12_m64
+ sel_hi_b_13_m64 sel_hi_b_14_m64 sel_hi_b_15_m64 tap_decode
xmodulator_m64 supply 0 in_m64 ref_m64 sig_out_m64 dac_sig_m64 ref_out_m64 dac_iref_m64 sum_m64
+ sum_m64 sum_m64 dump_m64 dump_m64 bias_m64 bias_m64 0 supply 0 supply supply 0 sel_lo_0_m64
+ sel_lo_1_m64 sel_lo_2_m64 sel_lo_3_m64 sel_lo_4_m64 sel_lo_5_m64 sel_lo_6_m64 sel_lo_7_m64
+ sel_lo_b_0_m64 sel_lo_b_1_m64 sel_lo_b_2_m64 sel_lo_b_3_m64 sel_lo_b_4_m64 sel_lo_b_5_m64
+ sel_lo_b_6_m64 sel_lo_b_7_m64 sel_hi_0_m64 sel_hi_1_m64 sel_hi_2_m64 sel_hi_3_m64 sel_hi_4_m64
+ sel_hi_5_m64 sel_hi_6_m64 sel_hi_7_m64 sel_hi_8_m64 sel_hi_9_m64 sel_hi_10_m64 sel_hi_11_m64
+ sel_hi_12_m64 sel_hi_13_m64 sel_hi_14_m64 sel_hi_15_m64 sel_hi_b_0_m64 sel_hi_b_1_m64
+ sel_hi_b_2_m64 sel_hi_b_3_m64 sel_hi_b_4_m64 sel_hi_b_5_m64 sel_hi_b_6_m64 sel_hi_b_7_m64
+ sel_hi_b_8_m64 sel_hi_b_9_m64 sel_hi_b_10_m64 sel_hi_b_11_m64 sel_hi_b_12_m64 sel_hi_b_13_m64
+ sel_hi_b_14_m64 sel_hi_b_15_m64 0 0 0 0 0 0 0 supply supply supply supply supply supply supply
+ held_modulator
vmeter_sig_m64 sig_out_m64 dac_sig_m64 0
vmeter_ref_m64 ref_out_m64 dac_iref_m64 0

* Gain code 0, each converter copy metered into the DAC
relectrode_z0 electrode in_z0 10meg
celectrode_z0 in_z0 0 20p
rreference_z0 reference ref_z0 100
vindex_z0 index_z0 0 dc 64
xdecode_z0 supply 0 index_z0 sel_lo_0_z0 sel_lo_1_z0 sel_lo_2_z0 sel_lo_3_z0 sel_lo_4_z0 sel_lo_5_z0
+ sel_lo_6_z0 sel_lo_7_z0 sel_lo_b_0_z0 sel_lo_b_1_z0 sel_lo_b_2_z0 sel_lo_b_3_z0 sel_lo_b_4_z0
+ sel_lo_b_5_z0 sel_lo_b_6_z0 sel_lo_b_7_z0 sel_hi_0_z0 sel_hi_1_z0 sel_hi_2_z0 sel_hi_3_z0
+ sel_hi_4_z0 sel_hi_5_z0 sel_hi_6_z0 sel_hi_7_z0 sel_hi_8_z0 sel_hi_9_z0 sel_hi_10_z0 sel_hi_11_z0
+ sel_hi_12_z0 sel_hi_13_z0 sel_hi_14_z0 sel_hi_15_z0 sel_hi_b_0_z0 sel_hi_b_1_z0 sel_hi_b_2_z0
+ sel_hi_b_3_z0 sel_hi_b_4_z0 sel_hi_b_5_z0 sel_hi_b_6_z0 sel_hi_b_7_z0 sel_hi_b_8_z0 sel_hi_b_9_z0
+ sel_hi_b_10_z0 sel_hi_b_11_z0 sel_hi_b_12_z0 sel_hi_b_13_z0 sel_hi_b_14_z0 sel_hi_b_15_z0
+ tap_decode
xmodulator_z0 supply 0 in_z0 ref_z0 sig_out_z0 dac_sig_z0 ref_out_z0 dac_iref_z0 sum_z0 sum_z0
+ sum_z0 dump_z0 dump_z0 bias_z0 bias_z0 0 supply 0 supply supply 0 sel_lo_0_z0 sel_lo_1_z0
+ sel_lo_2_z0 sel_lo_3_z0 sel_lo_4_z0 sel_lo_5_z0 sel_lo_6_z0 sel_lo_7_z0 sel_lo_b_0_z0
+ sel_lo_b_1_z0 sel_lo_b_2_z0 sel_lo_b_3_z0 sel_lo_b_4_z0 sel_lo_b_5_z0 sel_lo_b_6_z0 sel_lo_b_7_z0
+ sel_hi_0_z0 sel_hi_1_z0 sel_hi_2_z0 sel_hi_3_z0 sel_hi_4_z0 sel_hi_5_z0 sel_hi_6_z0 sel_hi_7_z0
+ sel_hi_8_z0 sel_hi_9_z0 sel_hi_10_z0 sel_hi_11_z0 sel_hi_12_z0 sel_hi_13_z0 sel_hi_14_z0
+ sel_hi_15_z0 sel_hi_b_0_z0 sel_hi_b_1_z0 sel_hi_b_2_z0 sel_hi_b_3_z0 sel_hi_b_4_z0 sel_hi_b_5_z0
+ sel_hi_b_6_z0 sel_hi_b_7_z0 sel_hi_b_8_z0 sel_hi_b_9_z0 sel_hi_b_10_z0 sel_hi_b_11_z0
+ sel_hi_b_12_z0 sel_hi_b_13_z0 sel_hi_b_14_z0 sel_hi_b_15_z0 0 0 0 0 0 0 0 supply supply supply
+ supply supply supply supply held_modulator
vmeter_sig_z0 sig_out_z0 dac_sig_z0 0
vmeter_ref_z0 ref_out_z0 dac_iref_z0 0

* Gain code +63, each converter copy metered into the DAC
relectrode_p63 electrode in_p63 10meg
celectrode_p63 in_p63 0 20p
rreference_p63 reference ref_p63 100
vindex_p63 index_p63 0 dc 127
xdecode_p63 supply 0 index_p63 sel_lo_0_p63 sel_lo_1_p63 sel_lo_2_p63 sel_lo_3_p63 sel_lo_4_p63
+ sel_lo_5_p63 sel_lo_6_p63 sel_lo_7_p63 sel_lo_b_0_p63 sel_lo_b_1_p63 sel_lo_b_2_p63 sel_lo_b_3_p63
+ sel_lo_b_4_p63 sel_lo_b_5_p63 sel_lo_b_6_p63 sel_lo_b_7_p63 sel_hi_0_p63 sel_hi_1_p63 sel_hi_2_p63
+ sel_hi_3_p63 sel_hi_4_p63 sel_hi_5_p63 sel_hi_6_p63 sel_hi_7_p63 sel_hi_8_p63 sel_hi_9_p63
+ sel_hi_10_p63 sel_hi_11_p63 sel_hi_12_p63 sel_hi_13_p63 sel_hi_14_p63 sel_hi_15_p63 sel_hi_b_0_p63
+ sel_hi_b_1_p63 sel_hi_b_2_p63 sel_hi_b_3_p63 sel_hi_b_4_p63 sel_hi_b_5_p63 sel_hi_b_6_p63
+ sel_hi_b_7_p63 sel_hi_b_8_p63 sel_hi_b_9_p63 sel_hi_b_10_p63 sel_hi_b_11_p63 sel_hi_b_12_p63
+ sel_hi_b_13_p63 sel_hi_b_14_p63 sel_hi_b_15_p63 tap_decode
xmodulator_p63 supply 0 in_p63 ref_p63 sig_out_p63 dac_sig_p63 ref_out_p63 dac_iref_p63 sum_p63
+ sum_p63 sum_p63 dump_p63 dump_p63 bias_p63 bias_p63 0 supply 0 supply supply 0 sel_lo_0_p63
+ sel_lo_1_p63 sel_lo_2_p63 sel_lo_3_p63 sel_lo_4_p63 sel_lo_5_p63 sel_lo_6_p63 sel_lo_7_p63
+ sel_lo_b_0_p63 sel_lo_b_1_p63 sel_lo_b_2_p63 sel_lo_b_3_p63 sel_lo_b_4_p63 sel_lo_b_5_p63
+ sel_lo_b_6_p63 sel_lo_b_7_p63 sel_hi_0_p63 sel_hi_1_p63 sel_hi_2_p63 sel_hi_3_p63 sel_hi_4_p63
+ sel_hi_5_p63 sel_hi_6_p63 sel_hi_7_p63 sel_hi_8_p63 sel_hi_9_p63 sel_hi_10_p63 sel_hi_11_p63
+ sel_hi_12_p63 sel_hi_13_p63 sel_hi_14_p63 sel_hi_15_p63 sel_hi_b_0_p63 sel_hi_b_1_p63
+ sel_hi_b_2_p63 sel_hi_b_3_p63 sel_hi_b_4_p63 sel_hi_b_5_p63 sel_hi_b_6_p63 sel_hi_b_7_p63
+ sel_hi_b_8_p63 sel_hi_b_9_p63 sel_hi_b_10_p63 sel_hi_b_11_p63 sel_hi_b_12_p63 sel_hi_b_13_p63
+ sel_hi_b_14_p63 sel_hi_b_15_p63 0 0 0 0 0 0 0 supply supply supply supply supply supply supply
+ held_modulator
vmeter_sig_p63 sig_out_p63 dac_sig_p63 0
vmeter_ref_p63 ref_out_p63 dac_iref_p63 0
