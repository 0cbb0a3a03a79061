* Trim range converter

* Supply, input at the top of the span and bench reference
vsupply vdd 0 {vdd}
vinput input_source 0 dc 1.15
vreference reference 0 dc 1.2

* Decision, reset and hold levels, each through 1 kohm
vdecision_level decision_level 0 dc 0
rdecision decision_level decision 1k
vdecision_b_level decision_b_level 0 dc {vdd}
rdecision_b decision_b_level decision_b 1k
vlow low_level 0 dc 0
vhigh high_level 0 dc {vdd}
rreset low_level reset 1k
rreset_b high_level reset_b 1k
rhold high_level hold 1k
rhold_b low_level hold_b 1k

* Converter at 1.15 V on the trim decoder, with every DAC pin on sum and dump metered
relectrode input_source vin 10meg
celectrode vin 0 20p
rreference reference vref 100
xmodulator vdd 0 vin vref sig_out dac_sig ref_out dac_iref dac_sum offset_sum sum dac_dump dump
+ bias bias decision decision_b reset reset_b hold hold_b sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3
+ sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4
+ sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6
+ sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0
+ sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9
+ sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 offset_trim_0
+ offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6 trim_b_0
+ trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6 held_modulator
vmeter_sig sig_out dac_sig 0
vmeter_ref ref_out dac_iref 0
vmeter_dac_sum dac_sum sum 0
vmeter_offset offset_sum sum 0
vmeter_dac_dump dac_dump dump 0
