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

* Tap index, the gain code plus 64
vindex index 0 dc 64
xdecode supply 0 index sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7
+ sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0
+ sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10
+ sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3
+ sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11
+ sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 tap_decode

* Bias
xbias supply 0 ib_sig ib_ref ib_int1 ib_int2 ib_vcm bias

* Signal converter, opened between the multiplexer and its sense input
xsig_v2i supply 0 ib_sig vin tian_sense_sig sig_top sig_out v2i
xsig_string 0 sig_top t[0] t[1] t[2] t[3] t[4] t[5] t[6] t[7] t[8] t[9] t[10] t[11] t[12] t[13]
+ t[14] t[15] t[16] t[17] t[18] t[19] t[20] t[21] t[22] t[23] t[24] t[25] t[26] t[27] t[28] t[29]
+ t[30] t[31] t[32] t[33] t[34] t[35] t[36] t[37] t[38] t[39] t[40] t[41] t[42] t[43] t[44] t[45]
+ t[46] t[47] t[48] t[49] t[50] t[51] t[52] t[53] t[54] t[55] t[56] t[57] t[58] t[59] t[60] t[61]
+ t[62] t[63] t[64] t[65] t[66] t[67] t[68] t[69] t[70] t[71] t[72] t[73] t[74] t[75] t[76] t[77]
+ t[78] t[79] t[80] t[81] t[82] t[83] t[84] t[85] t[86] t[87] t[88] t[89] t[90] t[91] t[92] t[93]
+ t[94] t[95] t[96] t[97] t[98] t[99] t[100] t[101] t[102] t[103] t[104] t[105] t[106] t[107] t[108]
+ t[109] t[110] t[111] t[112] t[113] t[114] t[115] t[116] t[117] t[118] t[119] t[120] t[121] t[122]
+ t[123] t[124] t[125] t[126] t[127] signal_string
xtap_mux supply 0 tian_return_sig t[0] t[1] t[2] t[3] t[4] t[5] t[6] t[7] t[8] t[9] t[10] t[11]
+ t[12] t[13] t[14] t[15] t[16] t[17] t[18] t[19] t[20] t[21] t[22] t[23] t[24] t[25] t[26] t[27]
+ t[28] t[29] t[30] t[31] t[32] t[33] t[34] t[35] t[36] t[37] t[38] t[39] t[40] t[41] t[42] t[43]
+ t[44] t[45] t[46] t[47] t[48] t[49] t[50] t[51] t[52] t[53] t[54] t[55] t[56] t[57] t[58] t[59]
+ t[60] t[61] t[62] t[63] t[64] t[65] t[66] t[67] t[68] t[69] t[70] t[71] t[72] t[73] t[74] t[75]
+ t[76] t[77] t[78] t[79] t[80] t[81] t[82] t[83] t[84] t[85] t[86] t[87] t[88] t[89] t[90] t[91]
+ t[92] t[93] t[94] t[95] t[96] t[97] t[98] t[99] t[100] t[101] t[102] t[103] t[104] t[105] t[106]
+ t[107] t[108] t[109] t[110] t[111] t[112] t[113] t[114] t[115] t[116] t[117] t[118] t[119] t[120]
+ t[121] t[122] t[123] t[124] t[125] t[126] t[127] sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4
+ sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5
+ sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7
+ sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0
+ sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9
+ sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15 tap_mux
vtian_sig tian_return_sig tian_sense_sig dc 0 ac 0
itian_sig 0 tian_return_sig dc 0 ac 0

* Reference converter, opened between its string top and its sense input
xref_v2i supply 0 ib_ref vref tian_sense_ref tian_return_ref ref_out v2i
xref_string 0 tian_return_ref reference_string
vtian_ref tian_return_ref tian_sense_ref dc 0 ac 0
itian_ref 0 tian_return_ref dc 0 ac 0

* Current DACs, offset code 0
xdac supply 0 ref_out sum dump sig_out d d_b rst rst_b iunit dac
xoffset_dac supply 0 iunit sum dump 0 0 0 0 0 0 0 supply supply supply supply supply supply supply
+ offset_dac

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
cw_ref_top tian_return_ref 0 20f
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
cw_t0 t[0] 0 5f
cw_t1 t[1] 0 5f
cw_t2 t[2] 0 5f
cw_t3 t[3] 0 5f
cw_t4 t[4] 0 5f
cw_t5 t[5] 0 5f
cw_t6 t[6] 0 5f
cw_t7 t[7] 0 5f
cw_t8 t[8] 0 5f
cw_t9 t[9] 0 5f
cw_t10 t[10] 0 5f
cw_t11 t[11] 0 5f
cw_t12 t[12] 0 5f
cw_t13 t[13] 0 5f
cw_t14 t[14] 0 5f
cw_t15 t[15] 0 5f
cw_t16 t[16] 0 5f
cw_t17 t[17] 0 5f
cw_t18 t[18] 0 5f
cw_t19 t[19] 0 5f
cw_t20 t[20] 0 5f
cw_t21 t[21] 0 5f
cw_t22 t[22] 0 5f
cw_t23 t[23] 0 5f
cw_t24 t[24] 0 5f
cw_t25 t[25] 0 5f
cw_t26 t[26] 0 5f
cw_t27 t[27] 0 5f
cw_t28 t[28] 0 5f
cw_t29 t[29] 0 5f
cw_t30 t[30] 0 5f
cw_t31 t[31] 0 5f
cw_t32 t[32] 0 5f
cw_t33 t[33] 0 5f
cw_t34 t[34] 0 5f
cw_t35 t[35] 0 5f
cw_t36 t[36] 0 5f
cw_t37 t[37] 0 5f
cw_t38 t[38] 0 5f
cw_t39 t[39] 0 5f
cw_t40 t[40] 0 5f
cw_t41 t[41] 0 5f
cw_t42 t[42] 0 5f
cw_t43 t[43] 0 5f
cw_t44 t[44] 0 5f
cw_t45 t[45] 0 5f
cw_t46 t[46] 0 5f
cw_t47 t[47] 0 5f
cw_t48 t[48] 0 5f
cw_t49 t[49] 0 5f
cw_t50 t[50] 0 5f
cw_t51 t[51] 0 5f
cw_t52 t[52] 0 5f
cw_t53 t[53] 0 5f
cw_t54 t[54] 0 5f
cw_t55 t[55] 0 5f
cw_t56 t[56] 0 5f
cw_t57 t[57] 0 5f
cw_t58 t[58] 0 5f
cw_t59 t[59] 0 5f
cw_t60 t[60] 0 5f
cw_t61 t[61] 0 5f
cw_t62 t[62] 0 5f
cw_t63 t[63] 0 5f
cw_t64 t[64] 0 5f
cw_t65 t[65] 0 5f
cw_t66 t[66] 0 5f
cw_t67 t[67] 0 5f
cw_t68 t[68] 0 5f
cw_t69 t[69] 0 5f
cw_t70 t[70] 0 5f
cw_t71 t[71] 0 5f
cw_t72 t[72] 0 5f
cw_t73 t[73] 0 5f
cw_t74 t[74] 0 5f
cw_t75 t[75] 0 5f
cw_t76 t[76] 0 5f
cw_t77 t[77] 0 5f
cw_t78 t[78] 0 5f
cw_t79 t[79] 0 5f
cw_t80 t[80] 0 5f
cw_t81 t[81] 0 5f
cw_t82 t[82] 0 5f
cw_t83 t[83] 0 5f
cw_t84 t[84] 0 5f
cw_t85 t[85] 0 5f
cw_t86 t[86] 0 5f
cw_t87 t[87] 0 5f
cw_t88 t[88] 0 5f
cw_t89 t[89] 0 5f
cw_t90 t[90] 0 5f
cw_t91 t[91] 0 5f
cw_t92 t[92] 0 5f
cw_t93 t[93] 0 5f
cw_t94 t[94] 0 5f
cw_t95 t[95] 0 5f
cw_t96 t[96] 0 5f
cw_t97 t[97] 0 5f
cw_t98 t[98] 0 5f
cw_t99 t[99] 0 5f
cw_t100 t[100] 0 5f
cw_t101 t[101] 0 5f
cw_t102 t[102] 0 5f
cw_t103 t[103] 0 5f
cw_t104 t[104] 0 5f
cw_t105 t[105] 0 5f
cw_t106 t[106] 0 5f
cw_t107 t[107] 0 5f
cw_t108 t[108] 0 5f
cw_t109 t[109] 0 5f
cw_t110 t[110] 0 5f
cw_t111 t[111] 0 5f
cw_t112 t[112] 0 5f
cw_t113 t[113] 0 5f
cw_t114 t[114] 0 5f
cw_t115 t[115] 0 5f
cw_t116 t[116] 0 5f
cw_t117 t[117] 0 5f
cw_t118 t[118] 0 5f
cw_t119 t[119] 0 5f
cw_t120 t[120] 0 5f
cw_t121 t[121] 0 5f
cw_t122 t[122] 0 5f
cw_t123 t[123] 0 5f
cw_t124 t[124] 0 5f
cw_t125 t[125] 0 5f
cw_t126 t[126] 0 5f
cw_t127 t[127] 0 5f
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
