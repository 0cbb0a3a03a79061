* Modulator opened for loop-gain probes

* Supply, electrode and bench reference
vsupply supply 0 {vdd}
velectrode electrode 0 dc 0.9
relectrode electrode vin 10meg
celectrode vin 0 20p
vreference reference 0 dc 1.2
rreference reference vref 100

* Decision and reset through 1 kohm, each set by a level of 0 or 1
vdecision_level decision_level 0 dc 0
bdecision decision_source 0 v = v(supply)*v(decision_level)
rdecision decision_source d 1k
bdecision_b decision_b_source 0 v = v(supply)*(1 - v(decision_level))
rdecision_b decision_b_source d_b 1k
vreset_level reset_level 0 dc 0
breset reset_source 0 v = v(supply)*v(reset_level)
rreset reset_source rst 1k
breset_b reset_b_source 0 v = v(supply)*(1 - v(reset_level))
rreset_b reset_b_source rst_b 1k

* Trim pins through 1 kohm, gain and offset codes 0
* The sections set a pin high by altering its source to trim_high, the supply.
vgain_trim_0_level gain_trim_0_level 0 dc 0
rgain_trim_0 gain_trim_0_level gain_trim_0 1k
vgain_trim_1_level gain_trim_1_level 0 dc 0
rgain_trim_1 gain_trim_1_level gain_trim_1 1k
vgain_trim_2_level gain_trim_2_level 0 dc 0
rgain_trim_2 gain_trim_2_level gain_trim_2 1k
vgain_trim_3_level gain_trim_3_level 0 dc 0
rgain_trim_3 gain_trim_3_level gain_trim_3 1k
vgain_trim_4_level gain_trim_4_level 0 dc 0
rgain_trim_4 gain_trim_4_level gain_trim_4 1k
vgain_trim_5_level gain_trim_5_level 0 dc 0
rgain_trim_5 gain_trim_5_level gain_trim_5 1k
vgain_trim_6_level gain_trim_6_level 0 dc 0
rgain_trim_6 gain_trim_6_level gain_trim_6 1k
voffset_trim_0_level offset_trim_0_level 0 dc 0
roffset_trim_0 offset_trim_0_level offset_trim_0 1k
voffset_trim_1_level offset_trim_1_level 0 dc 0
roffset_trim_1 offset_trim_1_level offset_trim_1 1k
voffset_trim_2_level offset_trim_2_level 0 dc 0
roffset_trim_2 offset_trim_2_level offset_trim_2 1k
voffset_trim_3_level offset_trim_3_level 0 dc 0
roffset_trim_3 offset_trim_3_level offset_trim_3 1k
voffset_trim_4_level offset_trim_4_level 0 dc 0
roffset_trim_4 offset_trim_4_level offset_trim_4 1k
voffset_trim_5_level offset_trim_5_level 0 dc 0
roffset_trim_5 offset_trim_5_level offset_trim_5 1k
voffset_trim_6_level offset_trim_6_level 0 dc 0
roffset_trim_6 offset_trim_6_level offset_trim_6 1k

* Trim decoder
xtrim_decoder gain_trim_0 gain_trim_1 gain_trim_2 gain_trim_3 gain_trim_4 gain_trim_5 gain_trim_6
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6 supply 0
+ trim_decoder

* Bias
xbias supply 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Signal converter with the strings, opened between the multiplexer and its sense input
xsig_v2i supply 0 ib_sig vin tian_sense_sig sig_top sig_out v2i
xstrings supply 0 0 sig_top tian_return_sig ref_top tian_return_ref sel_lo_7 sel_lo_6 sel_lo_5
+ sel_lo_4 sel_lo_3 sel_lo_2 sel_lo_1 sel_lo_0 sel_lo_b_7 sel_lo_b_6 sel_lo_b_5 sel_lo_b_4
+ sel_lo_b_3 sel_lo_b_2 sel_lo_b_1 sel_lo_b_0 sel_hi_15 sel_hi_14 sel_hi_13 sel_hi_12 sel_hi_11
+ sel_hi_10 sel_hi_9 sel_hi_8 sel_hi_7 sel_hi_6 sel_hi_5 sel_hi_4 sel_hi_3 sel_hi_2 sel_hi_1
+ sel_hi_0 sel_hi_b_15 sel_hi_b_14 sel_hi_b_13 sel_hi_b_12 sel_hi_b_11 sel_hi_b_10 sel_hi_b_9
+ sel_hi_b_8 sel_hi_b_7 sel_hi_b_6 sel_hi_b_5 sel_hi_b_4 sel_hi_b_3 sel_hi_b_2 sel_hi_b_1 sel_hi_b_0
+ strings
vtian_sig tian_return_sig tian_sense_sig dc 0 ac 0
itian_sig 0 tian_return_sig dc 0 ac 0

* Reference converter, opened between its string's sense pin and its sense input
xref_v2i supply 0 ib_ref vref tian_sense_ref ref_top ref_out v2i
vtian_ref tian_return_ref tian_sense_ref dc 0 ac 0
itian_ref 0 tian_return_ref dc 0 ac 0

* Current DACs
xdac supply 0 ref_out sum dump sig_out d d_b rst rst_b iunit dac
xoffset_dac supply 0 iunit sum dump offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3
+ offset_trim_4 offset_trim_5 offset_trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5
+ trim_b_6 offset_dac

* Integrator 1, driven in series with its vcm pin and held at DC by an inductor from x1 to sum
* The inductor's reactance is 6e12 ohm at 1 kHz, so it is open wherever the loop is measured.
* The shift source sets the state x1 - sum that a conversion would leave on C1.
vdrive_int1 vcm int1_vcm dc 0 ac 0
xintegrator1 supply 0 ib_int1 int1_vcm sum x1 rst rst_b integrator1
vshift_int1 x1 x1_hold dc 0
lhold_int1 x1_hold sum 1e9

* Integrator 2, driven in series with its vcm pin
* Its input takes x1 through 1 uF, so that an inductor from x2 can hold it at DC while x1 still
* drives it in the band measured.
vdrive_int2 vcm int2_vcm dc 0 ac 0
ccouple_int2 x1 in2 1u
xintegrator2 supply 0 ib_int2 int2_vcm in2 x2 rst rst_b integrator2
vshift_int2 x2 x2_hold dc 0
lhold_int2 x2_hold in2 1e9

* Comparator, clock held low
xcomparator supply 0 0 x2 vcm rst decision decision_b comparator

* Common mode and dump buffer, driven by a shunt current into vcm
idrive_dump 0 vcm dc 0 ac 0
xvcm supply 0 ib_vcm vcm dump vcm

* Estimated wire loads
cw_sig_sense tian_return_sig 0 20f
cw_sig_top sig_top 0 20f
cw_ref_top ref_top 0 20f
cw_ref_sense tian_return_ref 0 20f
cw_sig_out sig_out 0 30f
cw_ref_out ref_out 0 30f
cw_sum sum 0 50f
cw_dump dump 0 50f
cw_vcm vcm 0 50f
cw_iunit iunit 0 10f
cw_x1 x1 0 30f
cw_x2 x2 0 20f
cw_decision decision 0 20f
cw_decision_b decision_b 0 20f
cw_ib_sig ib_sig 0 20f
cw_ib_ref ib_ref 0 20f
cw_ib_int1 ib_int1 0 20f
cw_ib_int2 ib_int2 0 20f
cw_ib_vcm ib_vcm 0 20f
cw_sel_lo_0 sel_lo_0 0 10f
cw_sel_lo_1 sel_lo_1 0 10f
cw_sel_lo_2 sel_lo_2 0 10f
cw_sel_lo_3 sel_lo_3 0 10f
cw_sel_lo_4 sel_lo_4 0 10f
cw_sel_lo_5 sel_lo_5 0 10f
cw_sel_lo_6 sel_lo_6 0 10f
cw_sel_lo_7 sel_lo_7 0 10f
cw_sel_lo_b_0 sel_lo_b_0 0 10f
cw_sel_lo_b_1 sel_lo_b_1 0 10f
cw_sel_lo_b_2 sel_lo_b_2 0 10f
cw_sel_lo_b_3 sel_lo_b_3 0 10f
cw_sel_lo_b_4 sel_lo_b_4 0 10f
cw_sel_lo_b_5 sel_lo_b_5 0 10f
cw_sel_lo_b_6 sel_lo_b_6 0 10f
cw_sel_lo_b_7 sel_lo_b_7 0 10f
cw_sel_hi_0 sel_hi_0 0 10f
cw_sel_hi_1 sel_hi_1 0 10f
cw_sel_hi_2 sel_hi_2 0 10f
cw_sel_hi_3 sel_hi_3 0 10f
cw_sel_hi_4 sel_hi_4 0 10f
cw_sel_hi_5 sel_hi_5 0 10f
cw_sel_hi_6 sel_hi_6 0 10f
cw_sel_hi_7 sel_hi_7 0 10f
cw_sel_hi_8 sel_hi_8 0 10f
cw_sel_hi_9 sel_hi_9 0 10f
cw_sel_hi_10 sel_hi_10 0 10f
cw_sel_hi_11 sel_hi_11 0 10f
cw_sel_hi_12 sel_hi_12 0 10f
cw_sel_hi_13 sel_hi_13 0 10f
cw_sel_hi_14 sel_hi_14 0 10f
cw_sel_hi_15 sel_hi_15 0 10f
cw_sel_hi_b_0 sel_hi_b_0 0 10f
cw_sel_hi_b_1 sel_hi_b_1 0 10f
cw_sel_hi_b_2 sel_hi_b_2 0 10f
cw_sel_hi_b_3 sel_hi_b_3 0 10f
cw_sel_hi_b_4 sel_hi_b_4 0 10f
cw_sel_hi_b_5 sel_hi_b_5 0 10f
cw_sel_hi_b_6 sel_hi_b_6 0 10f
cw_sel_hi_b_7 sel_hi_b_7 0 10f
cw_sel_hi_b_8 sel_hi_b_8 0 10f
cw_sel_hi_b_9 sel_hi_b_9 0 10f
cw_sel_hi_b_10 sel_hi_b_10 0 10f
cw_sel_hi_b_11 sel_hi_b_11 0 10f
cw_sel_hi_b_12 sel_hi_b_12 0 10f
cw_sel_hi_b_13 sel_hi_b_13 0 10f
cw_sel_hi_b_14 sel_hi_b_14 0 10f
cw_sel_hi_b_15 sel_hi_b_15 0 10f
cw_trim_b_0 trim_b_0 0 10f
cw_trim_b_1 trim_b_1 0 10f
cw_trim_b_2 trim_b_2 0 10f
cw_trim_b_3 trim_b_3 0 10f
cw_trim_b_4 trim_b_4 0 10f
cw_trim_b_5 trim_b_5 0 10f
cw_trim_b_6 trim_b_6 0 10f

.control
* Take the trim pins' high level from the supply
let trim_high = @vsupply[dc]
set trim_high = "$&trim_high"
.endc
