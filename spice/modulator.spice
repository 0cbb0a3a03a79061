* Modulator

.subckt modulator vdd vss sig_in ref_in clk rst rst_b d ib_int1 ib_int2 ib_vcm
+ trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6

* Current DACs
xdac vdd vss ref_in sum dump sig_in d d_b rst rst_b iunit dac
xoffset_dac vdd vss iunit sum dump trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6 offset_dac

* Loop filter and quantizer
xintegrator1 vdd vss ib_int1 vcm sum x1 rst rst_b integrator1
xintegrator2 vdd vss ib_int2 vcm x1 x2 rst rst_b integrator2
xcomparator vdd vss clk x2 vcm rst d d_b comparator

* Common mode and dump node
xvcm vdd vss ib_vcm vcm dump vcm

* Estimated wire loads
cw_sum sum vss 50f
cw_dump dump vss 50f
cw_vcm vcm vss 50f
cw_iunit iunit vss 10f
cw_x1 x1 vss 30f
cw_x2 x2 vss 20f
cw_d d vss 20f
cw_d_b d_b vss 20f
.ends modulator
