* Modulator held at DC

.include ../spice/front_end.spice

.subckt held_modulator vdd vss vin vref sig_out dac_sig ref_out dac_iref dac_sum offset_sum sum
+ dac_dump dump ib_ref ref_bias d d_b rst rst_b hold hold_b sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3
+ sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4
+ sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6
+ sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0
+ sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9
+ sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 trim_0 trim_1 trim_2
+ trim_3 trim_4 trim_5 trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6

* Bias
xbias vdd vss ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Converters
xfront_end vdd vss vin vref ib_sig ref_bias sig_out ref_out sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3
+ sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4
+ sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6
+ sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0
+ sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9
+ sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 front_end

* Current DACs
xdac vdd vss dac_iref dac_sum dac_dump dac_sig d d_b rst rst_b iunit dac
xoffset_dac vdd vss iunit offset_sum dump trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_b_0
+ trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6 offset_dac

* Loop filter and quantizer, held in reset
* Hold both integrators in reset through their own switches, so that sum stays at vcm in DC and
* transient runs alike. The DAC's reset is a pin of its own, so the converter copy and every DAC
* group still flow into sum. The comparator's clock is held low, so it only loads x2.
xintegrator1 vdd vss ib_int1 vcm sum x1 hold hold_b integrator1
xintegrator2 vdd vss ib_int2 vcm x1 x2 hold hold_b integrator2
xcomparator vdd vss vss x2 vcm hold decision decision_b comparator

* Common mode and dump node
xvcm vdd vss ib_vcm vcm dump vcm

* Estimated wire loads
cw_sig_out sig_out vss 30f
cw_ref_out ref_out vss 30f
cw_sum sum vss 50f
cw_dump dump vss 50f
cw_vcm vcm vss 50f
cw_iunit iunit vss 10f
cw_x1 x1 vss 30f
cw_x2 x2 vss 20f
cw_decision decision vss 20f
cw_decision_b decision_b vss 20f
cw_ib_sig ib_sig vss 20f
cw_ib_ref ib_ref vss 20f
cw_ib_int1 ib_int1 vss 20f
cw_ib_int2 ib_int2 vss 20f
cw_ib_vcm ib_vcm vss 20f
.ends held_modulator
