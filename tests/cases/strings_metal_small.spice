* strings_small, a known-answer network in the form of an extraction with resistance
.subckt strings vdd vss_body vss_foot sig_top sig_sense ref_top ref_sense
+ sel
X0 vss_foot__a_1t0 t[0]__a_3t0 vss_body sky130_fd_pr__res_high_po_1p41 l=10
X1 t[0]__a_3t1 t[1]__a_4t0 vss_body sky130_fd_pr__res_high_po_5p73 l=5
X2 t[2]__a_5t0 t[1]__a_4t1 vss_body sky130_fd_pr__res_high_po_5p73 l=5
X3 t[2]__a_5t1 sig_top__a_6t0 vss_body sky130_fd_pr__res_high_po_5p73 l=5
X4 vss_foot__a_1t1 net_7t0 vss_body sky130_fd_pr__res_high_po_1p41 l=10
X5 net_7t1 ref_sense__a_8t0 vss_body sky130_fd_pr__res_high_po_5p73 l=5
X6 ref_top__a_9t0 ref_sense__a_8t1 vss_body sky130_fd_pr__res_high_po_5p73 l=5
X7 g sel t[0]__a_3t2 vss_body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X8 g sel t[1]__a_4t2 vss_body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X9 g sel t[2]__a_5t2 vss_body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X10 vss_body__a_10t0 vss_body__a_10t1 vss_body sky130_fd_pr__res_high_po_5p73 l=5
R0 vss_foot__a_1t0 vss_foot__a_1n0 3
R1 vss_foot__a_1t1 vss_foot__a_1n0 3
R2 vss_foot__a_1n0 vss_foot 1
R3 t[0]__a_3t0 t[0]__a_3n0 4
R4 t[0]__a_3n0 t[0]__a_3t1 2
R5 t[0]__a_3n0 t[0]__a_3t2 50
R6 t[1]__a_4t0 t[1]__a_4n0 1.5
R7 t[1]__a_4n0 t[1]__a_4t1 1.5
R8 t[1]__a_4n0 t[1]__a_4t2 40
R9 t[2]__a_5t0 t[2]__a_5n0 2
R10 t[2]__a_5n0 t[2]__a_5t1 2
R11 t[2]__a_5n0 t[2]__a_5t2 30
R12 sig_top__a_6t0 sig_top 1
R13 net_7t0 net_7n0 4
R14 net_7n0 net_7t1 2
R15 ref_sense__a_8t0 ref_sense__a_8n0 1.6
R16 ref_sense__a_8n0 ref_sense__a_8t1 1.6
R17 ref_sense__a_8n0 ref_sense 20
R18 ref_top__a_9t0 ref_top 1
R19 vss_body__a_10t0 vss_body 0.5
R20 vss_body__a_10t1 vss_body 0.5
C0 sig_top vss_body 1.5f
C1 t[1]__a_4n0 vss_body 0.2f
.ends
