* Two copies of the modulator in reset on supplies that ramp from zero, 10 us and 1 ms

.include held_modulator.inc
.include ../build/logic/trim_decoder.spice

* Electrode and bench reference, present before the supply
velectrode electrode 0 dc 0.9
vreference reference 0 dc 1.2

* Fast ramp, 10 us from zero, with the whole modulator in reset as at power-up
* Each supply has a DC value as well as its ramp, so that an operating point gives that copy's
* steady currents and the transient starts from zero.
vsupply_fast supply_fast 0 dc {vdd} pwl(0 0 10u {vdd})
relectrode_fast electrode in_fast 10meg
celectrode_fast in_fast 0 20p
rreference_fast reference ref_fast 100

* Trim pins through 1 kohm at codes 0, and the decoder on the same supply
rgain_trim_0_fast 0 gain_trim_0_fast 1k
rgain_trim_1_fast 0 gain_trim_1_fast 1k
rgain_trim_2_fast 0 gain_trim_2_fast 1k
rgain_trim_3_fast 0 gain_trim_3_fast 1k
rgain_trim_4_fast 0 gain_trim_4_fast 1k
rgain_trim_5_fast 0 gain_trim_5_fast 1k
rgain_trim_6_fast 0 gain_trim_6_fast 1k
roffset_trim_0_fast 0 offset_trim_0_fast 1k
roffset_trim_1_fast 0 offset_trim_1_fast 1k
roffset_trim_2_fast 0 offset_trim_2_fast 1k
roffset_trim_3_fast 0 offset_trim_3_fast 1k
roffset_trim_4_fast 0 offset_trim_4_fast 1k
roffset_trim_5_fast 0 offset_trim_5_fast 1k
roffset_trim_6_fast 0 offset_trim_6_fast 1k
xdecoder_fast gain_trim_0_fast gain_trim_1_fast gain_trim_2_fast gain_trim_3_fast gain_trim_4_fast
+ gain_trim_5_fast gain_trim_6_fast offset_trim_0_fast offset_trim_1_fast offset_trim_2_fast
+ offset_trim_3_fast offset_trim_4_fast offset_trim_5_fast offset_trim_6_fast sel_lo_0_fast
+ sel_lo_1_fast sel_lo_2_fast sel_lo_3_fast sel_lo_4_fast sel_lo_5_fast sel_lo_6_fast sel_lo_7_fast
+ sel_lo_b_0_fast sel_lo_b_1_fast sel_lo_b_2_fast sel_lo_b_3_fast sel_lo_b_4_fast sel_lo_b_5_fast
+ sel_lo_b_6_fast sel_lo_b_7_fast sel_hi_0_fast sel_hi_1_fast sel_hi_2_fast sel_hi_3_fast
+ sel_hi_4_fast sel_hi_5_fast sel_hi_6_fast sel_hi_7_fast sel_hi_8_fast sel_hi_9_fast sel_hi_10_fast
+ sel_hi_11_fast sel_hi_12_fast sel_hi_13_fast sel_hi_14_fast sel_hi_15_fast sel_hi_b_0_fast
+ sel_hi_b_1_fast sel_hi_b_2_fast sel_hi_b_3_fast sel_hi_b_4_fast sel_hi_b_5_fast sel_hi_b_6_fast
+ sel_hi_b_7_fast sel_hi_b_8_fast sel_hi_b_9_fast sel_hi_b_10_fast sel_hi_b_11_fast sel_hi_b_12_fast
+ sel_hi_b_13_fast sel_hi_b_14_fast sel_hi_b_15_fast trim_b_0_fast trim_b_1_fast trim_b_2_fast
+ trim_b_3_fast trim_b_4_fast trim_b_5_fast trim_b_6_fast supply_fast 0 trim_decoder

* Decision low, reset and hold asserted, each through 1 kohm
rd_fast 0 d_fast 1k
rd_b_fast supply_fast d_b_fast 1k
rrst_fast supply_fast rst_fast 1k
rrst_b_fast 0 rst_b_fast 1k
rhold_fast supply_fast hold_fast 1k
rhold_b_fast 0 hold_b_fast 1k
xmodulator_fast supply_fast 0 in_fast ref_fast sig_out_fast sig_out_fast ref_out_fast ref_out_fast
+ sum_fast sum_fast sum_fast dump_fast dump_fast bias_fast ref_bias_fast d_fast d_b_fast rst_fast
+ rst_b_fast hold_fast hold_b_fast sel_lo_0_fast sel_lo_1_fast sel_lo_2_fast sel_lo_3_fast
+ sel_lo_4_fast sel_lo_5_fast sel_lo_6_fast sel_lo_7_fast sel_lo_b_0_fast sel_lo_b_1_fast
+ sel_lo_b_2_fast sel_lo_b_3_fast sel_lo_b_4_fast sel_lo_b_5_fast sel_lo_b_6_fast sel_lo_b_7_fast
+ sel_hi_0_fast sel_hi_1_fast sel_hi_2_fast sel_hi_3_fast sel_hi_4_fast sel_hi_5_fast sel_hi_6_fast
+ sel_hi_7_fast sel_hi_8_fast sel_hi_9_fast sel_hi_10_fast sel_hi_11_fast sel_hi_12_fast
+ sel_hi_13_fast sel_hi_14_fast sel_hi_15_fast sel_hi_b_0_fast sel_hi_b_1_fast sel_hi_b_2_fast
+ sel_hi_b_3_fast sel_hi_b_4_fast sel_hi_b_5_fast sel_hi_b_6_fast sel_hi_b_7_fast sel_hi_b_8_fast
+ sel_hi_b_9_fast sel_hi_b_10_fast sel_hi_b_11_fast sel_hi_b_12_fast sel_hi_b_13_fast
+ sel_hi_b_14_fast sel_hi_b_15_fast offset_trim_0_fast offset_trim_1_fast offset_trim_2_fast
+ offset_trim_3_fast offset_trim_4_fast offset_trim_5_fast offset_trim_6_fast trim_b_0_fast
+ trim_b_1_fast trim_b_2_fast trim_b_3_fast trim_b_4_fast trim_b_5_fast trim_b_6_fast held_modulator
vmeter_fast bias_fast ref_bias_fast 0

* Slow ramp, 1 ms from zero, with the whole modulator in reset as at power-up
vsupply_slow supply_slow 0 dc {vdd} pwl(0 0 1m {vdd})
relectrode_slow electrode in_slow 10meg
celectrode_slow in_slow 0 20p
rreference_slow reference ref_slow 100

* Trim pins through 1 kohm at codes 0, and the decoder on the same supply
rgain_trim_0_slow 0 gain_trim_0_slow 1k
rgain_trim_1_slow 0 gain_trim_1_slow 1k
rgain_trim_2_slow 0 gain_trim_2_slow 1k
rgain_trim_3_slow 0 gain_trim_3_slow 1k
rgain_trim_4_slow 0 gain_trim_4_slow 1k
rgain_trim_5_slow 0 gain_trim_5_slow 1k
rgain_trim_6_slow 0 gain_trim_6_slow 1k
roffset_trim_0_slow 0 offset_trim_0_slow 1k
roffset_trim_1_slow 0 offset_trim_1_slow 1k
roffset_trim_2_slow 0 offset_trim_2_slow 1k
roffset_trim_3_slow 0 offset_trim_3_slow 1k
roffset_trim_4_slow 0 offset_trim_4_slow 1k
roffset_trim_5_slow 0 offset_trim_5_slow 1k
roffset_trim_6_slow 0 offset_trim_6_slow 1k
xdecoder_slow gain_trim_0_slow gain_trim_1_slow gain_trim_2_slow gain_trim_3_slow gain_trim_4_slow
+ gain_trim_5_slow gain_trim_6_slow offset_trim_0_slow offset_trim_1_slow offset_trim_2_slow
+ offset_trim_3_slow offset_trim_4_slow offset_trim_5_slow offset_trim_6_slow sel_lo_0_slow
+ sel_lo_1_slow sel_lo_2_slow sel_lo_3_slow sel_lo_4_slow sel_lo_5_slow sel_lo_6_slow sel_lo_7_slow
+ sel_lo_b_0_slow sel_lo_b_1_slow sel_lo_b_2_slow sel_lo_b_3_slow sel_lo_b_4_slow sel_lo_b_5_slow
+ sel_lo_b_6_slow sel_lo_b_7_slow sel_hi_0_slow sel_hi_1_slow sel_hi_2_slow sel_hi_3_slow
+ sel_hi_4_slow sel_hi_5_slow sel_hi_6_slow sel_hi_7_slow sel_hi_8_slow sel_hi_9_slow sel_hi_10_slow
+ sel_hi_11_slow sel_hi_12_slow sel_hi_13_slow sel_hi_14_slow sel_hi_15_slow sel_hi_b_0_slow
+ sel_hi_b_1_slow sel_hi_b_2_slow sel_hi_b_3_slow sel_hi_b_4_slow sel_hi_b_5_slow sel_hi_b_6_slow
+ sel_hi_b_7_slow sel_hi_b_8_slow sel_hi_b_9_slow sel_hi_b_10_slow sel_hi_b_11_slow sel_hi_b_12_slow
+ sel_hi_b_13_slow sel_hi_b_14_slow sel_hi_b_15_slow trim_b_0_slow trim_b_1_slow trim_b_2_slow
+ trim_b_3_slow trim_b_4_slow trim_b_5_slow trim_b_6_slow supply_slow 0 trim_decoder

* Decision low, reset and hold asserted, each through 1 kohm
rd_slow 0 d_slow 1k
rd_b_slow supply_slow d_b_slow 1k
rrst_slow supply_slow rst_slow 1k
rrst_b_slow 0 rst_b_slow 1k
rhold_slow supply_slow hold_slow 1k
rhold_b_slow 0 hold_b_slow 1k
xmodulator_slow supply_slow 0 in_slow ref_slow sig_out_slow sig_out_slow ref_out_slow ref_out_slow
+ sum_slow sum_slow sum_slow dump_slow dump_slow bias_slow ref_bias_slow d_slow d_b_slow rst_slow
+ rst_b_slow hold_slow hold_b_slow sel_lo_0_slow sel_lo_1_slow sel_lo_2_slow sel_lo_3_slow
+ sel_lo_4_slow sel_lo_5_slow sel_lo_6_slow sel_lo_7_slow sel_lo_b_0_slow sel_lo_b_1_slow
+ sel_lo_b_2_slow sel_lo_b_3_slow sel_lo_b_4_slow sel_lo_b_5_slow sel_lo_b_6_slow sel_lo_b_7_slow
+ sel_hi_0_slow sel_hi_1_slow sel_hi_2_slow sel_hi_3_slow sel_hi_4_slow sel_hi_5_slow sel_hi_6_slow
+ sel_hi_7_slow sel_hi_8_slow sel_hi_9_slow sel_hi_10_slow sel_hi_11_slow sel_hi_12_slow
+ sel_hi_13_slow sel_hi_14_slow sel_hi_15_slow sel_hi_b_0_slow sel_hi_b_1_slow sel_hi_b_2_slow
+ sel_hi_b_3_slow sel_hi_b_4_slow sel_hi_b_5_slow sel_hi_b_6_slow sel_hi_b_7_slow sel_hi_b_8_slow
+ sel_hi_b_9_slow sel_hi_b_10_slow sel_hi_b_11_slow sel_hi_b_12_slow sel_hi_b_13_slow
+ sel_hi_b_14_slow sel_hi_b_15_slow offset_trim_0_slow offset_trim_1_slow offset_trim_2_slow
+ offset_trim_3_slow offset_trim_4_slow offset_trim_5_slow offset_trim_6_slow trim_b_0_slow
+ trim_b_1_slow trim_b_2_slow trim_b_3_slow trim_b_4_slow trim_b_5_slow trim_b_6_slow held_modulator
vmeter_slow bias_slow ref_bias_slow 0
