* ph_adc top level

.include ../build/logic/sequencer.spice
.include ../build/logic/trim_decoder.spice
.include front_end.spice
.include modulator.spice

.subckt ph_adc vdd vss vin vref clk reset
+ gain_trim_0 gain_trim_1 gain_trim_2 gain_trim_3 gain_trim_4 gain_trim_5 gain_trim_6
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6
+ bitstream

* Bias and clock
xbias vdd vss ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias
xclock_buffer clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2

xfront_end vdd vss vin vref ib_sig ib_ref sig_out ref_out
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15
+ front_end

xmodulator vdd vss sig_out ref_out clk_core rst rst_b d ib_int1 ib_int2 ib_vcm
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6
+ modulator

* Logic
xsequencer clk_core reset d rst rst_b bitstream last_period vdd vss sequencer
xtrim_decoder gain_trim_0 gain_trim_1 gain_trim_2 gain_trim_3 gain_trim_4 gain_trim_5 gain_trim_6
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15
+ trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6 vdd vss trim_decoder

* Estimated wire loads
cw_sig_out sig_out vss 30f
cw_ref_out ref_out vss 30f
cw_clk_core clk_core vss 30f
cw_rst rst vss 50f
cw_rst_b rst_b vss 50f
cw_ib_sig ib_sig vss 20f
cw_ib_ref ib_ref vss 20f
cw_ib_int1 ib_int1 vss 20f
cw_ib_int2 ib_int2 vss 20f
cw_ib_vcm ib_vcm vss 20f
cw_trim_b_0 trim_b_0 vss 10f
cw_trim_b_1 trim_b_1 vss 10f
cw_trim_b_2 trim_b_2 vss 10f
cw_trim_b_3 trim_b_3 vss 10f
cw_trim_b_4 trim_b_4 vss 10f
cw_trim_b_5 trim_b_5 vss 10f
cw_trim_b_6 trim_b_6 vss 10f
.ends ph_adc
