* Front end

.subckt front_end vdd vss vin vref ib_sig ib_ref sig_out ref_out
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15

* Signal converter
xsig_v2i vdd vss ib_sig vin sig_sense sig_top sig_out v2i

* Strings and tap multiplexer, one drawn leaf
xstrings vdd vss vss sig_top sig_sense ref_top ref_sense sel_lo_7 sel_lo_6 sel_lo_5 sel_lo_4
+ sel_lo_3 sel_lo_2 sel_lo_1 sel_lo_0 sel_lo_b_7 sel_lo_b_6 sel_lo_b_5 sel_lo_b_4 sel_lo_b_3
+ sel_lo_b_2 sel_lo_b_1 sel_lo_b_0 sel_hi_15 sel_hi_14 sel_hi_13 sel_hi_12 sel_hi_11 sel_hi_10
+ sel_hi_9 sel_hi_8 sel_hi_7 sel_hi_6 sel_hi_5 sel_hi_4 sel_hi_3 sel_hi_2 sel_hi_1 sel_hi_0
+ sel_hi_b_15 sel_hi_b_14 sel_hi_b_13 sel_hi_b_12 sel_hi_b_11 sel_hi_b_10 sel_hi_b_9 sel_hi_b_8
+ sel_hi_b_7 sel_hi_b_6 sel_hi_b_5 sel_hi_b_4 sel_hi_b_3 sel_hi_b_2 sel_hi_b_1 sel_hi_b_0 strings

* Reference converter
xref_v2i vdd vss ib_ref vref ref_sense ref_top ref_out v2i

* Estimated wire loads
cw_sig_sense sig_sense vss 20f
cw_sig_top sig_top vss 20f
cw_ref_top ref_top vss 20f
cw_ref_sense ref_sense vss 20f
cw_sel_lo_0 sel_lo_0 vss 10f
cw_sel_lo_1 sel_lo_1 vss 10f
cw_sel_lo_2 sel_lo_2 vss 10f
cw_sel_lo_3 sel_lo_3 vss 10f
cw_sel_lo_4 sel_lo_4 vss 10f
cw_sel_lo_5 sel_lo_5 vss 10f
cw_sel_lo_6 sel_lo_6 vss 10f
cw_sel_lo_7 sel_lo_7 vss 10f
cw_sel_lo_b_0 sel_lo_b_0 vss 10f
cw_sel_lo_b_1 sel_lo_b_1 vss 10f
cw_sel_lo_b_2 sel_lo_b_2 vss 10f
cw_sel_lo_b_3 sel_lo_b_3 vss 10f
cw_sel_lo_b_4 sel_lo_b_4 vss 10f
cw_sel_lo_b_5 sel_lo_b_5 vss 10f
cw_sel_lo_b_6 sel_lo_b_6 vss 10f
cw_sel_lo_b_7 sel_lo_b_7 vss 10f
cw_sel_hi_0 sel_hi_0 vss 10f
cw_sel_hi_1 sel_hi_1 vss 10f
cw_sel_hi_2 sel_hi_2 vss 10f
cw_sel_hi_3 sel_hi_3 vss 10f
cw_sel_hi_4 sel_hi_4 vss 10f
cw_sel_hi_5 sel_hi_5 vss 10f
cw_sel_hi_6 sel_hi_6 vss 10f
cw_sel_hi_7 sel_hi_7 vss 10f
cw_sel_hi_8 sel_hi_8 vss 10f
cw_sel_hi_9 sel_hi_9 vss 10f
cw_sel_hi_10 sel_hi_10 vss 10f
cw_sel_hi_11 sel_hi_11 vss 10f
cw_sel_hi_12 sel_hi_12 vss 10f
cw_sel_hi_13 sel_hi_13 vss 10f
cw_sel_hi_14 sel_hi_14 vss 10f
cw_sel_hi_15 sel_hi_15 vss 10f
cw_sel_hi_b_0 sel_hi_b_0 vss 10f
cw_sel_hi_b_1 sel_hi_b_1 vss 10f
cw_sel_hi_b_2 sel_hi_b_2 vss 10f
cw_sel_hi_b_3 sel_hi_b_3 vss 10f
cw_sel_hi_b_4 sel_hi_b_4 vss 10f
cw_sel_hi_b_5 sel_hi_b_5 vss 10f
cw_sel_hi_b_6 sel_hi_b_6 vss 10f
cw_sel_hi_b_7 sel_hi_b_7 vss 10f
cw_sel_hi_b_8 sel_hi_b_8 vss 10f
cw_sel_hi_b_9 sel_hi_b_9 vss 10f
cw_sel_hi_b_10 sel_hi_b_10 vss 10f
cw_sel_hi_b_11 sel_hi_b_11 vss 10f
cw_sel_hi_b_12 sel_hi_b_12 vss 10f
cw_sel_hi_b_13 sel_hi_b_13 vss 10f
cw_sel_hi_b_14 sel_hi_b_14 vss 10f
cw_sel_hi_b_15 sel_hi_b_15 vss 10f
.ends front_end
