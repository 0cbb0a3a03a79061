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
xsig_string vss sig_top
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76
+ t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100
+ t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120
+ t121 t122 t123 t124 t125 t126 t127
+ signal_string
xtap_mux vdd vss sig_sense
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76
+ t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100
+ t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120
+ t121 t122 t123 t124 t125 t126 t127
+ sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6 sel_lo_7 sel_lo_b_0 sel_lo_b_1
+ sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7 sel_hi_0 sel_hi_1 sel_hi_2
+ sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9 sel_hi_10 sel_hi_11 sel_hi_12
+ sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2 sel_hi_b_3 sel_hi_b_4 sel_hi_b_5
+ sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10 sel_hi_b_11 sel_hi_b_12 sel_hi_b_13
+ sel_hi_b_14 sel_hi_b_15
+ tap_mux

* Reference converter
xref_v2i vdd vss ib_ref vref ref_top ref_top ref_out v2i
xref_string vss ref_top reference_string

* Estimated wire loads
cw_sig_sense sig_sense vss 20f
cw_sig_top sig_top vss 20f
cw_ref_top ref_top vss 20f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t5 t5 vss 5f
cw_t6 t6 vss 5f
cw_t7 t7 vss 5f
cw_t8 t8 vss 5f
cw_t9 t9 vss 5f
cw_t10 t10 vss 5f
cw_t11 t11 vss 5f
cw_t12 t12 vss 5f
cw_t13 t13 vss 5f
cw_t14 t14 vss 5f
cw_t15 t15 vss 5f
cw_t16 t16 vss 5f
cw_t17 t17 vss 5f
cw_t18 t18 vss 5f
cw_t19 t19 vss 5f
cw_t20 t20 vss 5f
cw_t21 t21 vss 5f
cw_t22 t22 vss 5f
cw_t23 t23 vss 5f
cw_t24 t24 vss 5f
cw_t25 t25 vss 5f
cw_t26 t26 vss 5f
cw_t27 t27 vss 5f
cw_t28 t28 vss 5f
cw_t29 t29 vss 5f
cw_t30 t30 vss 5f
cw_t31 t31 vss 5f
cw_t32 t32 vss 5f
cw_t33 t33 vss 5f
cw_t34 t34 vss 5f
cw_t35 t35 vss 5f
cw_t36 t36 vss 5f
cw_t37 t37 vss 5f
cw_t38 t38 vss 5f
cw_t39 t39 vss 5f
cw_t40 t40 vss 5f
cw_t41 t41 vss 5f
cw_t42 t42 vss 5f
cw_t43 t43 vss 5f
cw_t44 t44 vss 5f
cw_t45 t45 vss 5f
cw_t46 t46 vss 5f
cw_t47 t47 vss 5f
cw_t48 t48 vss 5f
cw_t49 t49 vss 5f
cw_t50 t50 vss 5f
cw_t51 t51 vss 5f
cw_t52 t52 vss 5f
cw_t53 t53 vss 5f
cw_t54 t54 vss 5f
cw_t55 t55 vss 5f
cw_t56 t56 vss 5f
cw_t57 t57 vss 5f
cw_t58 t58 vss 5f
cw_t59 t59 vss 5f
cw_t60 t60 vss 5f
cw_t61 t61 vss 5f
cw_t62 t62 vss 5f
cw_t63 t63 vss 5f
cw_t64 t64 vss 5f
cw_t65 t65 vss 5f
cw_t66 t66 vss 5f
cw_t67 t67 vss 5f
cw_t68 t68 vss 5f
cw_t69 t69 vss 5f
cw_t70 t70 vss 5f
cw_t71 t71 vss 5f
cw_t72 t72 vss 5f
cw_t73 t73 vss 5f
cw_t74 t74 vss 5f
cw_t75 t75 vss 5f
cw_t76 t76 vss 5f
cw_t77 t77 vss 5f
cw_t78 t78 vss 5f
cw_t79 t79 vss 5f
cw_t80 t80 vss 5f
cw_t81 t81 vss 5f
cw_t82 t82 vss 5f
cw_t83 t83 vss 5f
cw_t84 t84 vss 5f
cw_t85 t85 vss 5f
cw_t86 t86 vss 5f
cw_t87 t87 vss 5f
cw_t88 t88 vss 5f
cw_t89 t89 vss 5f
cw_t90 t90 vss 5f
cw_t91 t91 vss 5f
cw_t92 t92 vss 5f
cw_t93 t93 vss 5f
cw_t94 t94 vss 5f
cw_t95 t95 vss 5f
cw_t96 t96 vss 5f
cw_t97 t97 vss 5f
cw_t98 t98 vss 5f
cw_t99 t99 vss 5f
cw_t100 t100 vss 5f
cw_t101 t101 vss 5f
cw_t102 t102 vss 5f
cw_t103 t103 vss 5f
cw_t104 t104 vss 5f
cw_t105 t105 vss 5f
cw_t106 t106 vss 5f
cw_t107 t107 vss 5f
cw_t108 t108 vss 5f
cw_t109 t109 vss 5f
cw_t110 t110 vss 5f
cw_t111 t111 vss 5f
cw_t112 t112 vss 5f
cw_t113 t113 vss 5f
cw_t114 t114 vss 5f
cw_t115 t115 vss 5f
cw_t116 t116 vss 5f
cw_t117 t117 vss 5f
cw_t118 t118 vss 5f
cw_t119 t119 vss 5f
cw_t120 t120 vss 5f
cw_t121 t121 vss 5f
cw_t122 t122 vss 5f
cw_t123 t123 vss 5f
cw_t124 t124 vss 5f
cw_t125 t125 vss 5f
cw_t126 t126 vss 5f
cw_t127 t127 vss 5f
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
