* heads_flat, a known-answer probe of one device of each model landed alone
.subckt heads_flat segment_upper segment_lower base_right base_left
X0 segment_upper.t0 segment_lower.t0 VSUBS sky130_fd_pr__res_high_po_5p73 l=5.06
X1 base_left.t0 base_right.t0 VSUBS sky130_fd_pr__res_high_po_1p41 l=155.13
R0 base_right base_right.t0 4
R1 base_left base_left.t0 3.5
R2 segment_lower segment_lower.t0 1.2
R3 segment_upper segment_upper.t0 1.6
C0 segment_upper VSUBS 0.1f
.ends
