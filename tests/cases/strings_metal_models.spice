* Plain resistors in place of the kit's res_high_po, 1 kohm and 100 ohm a unit of length
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 b l=1
rbody r0 r1 {1000*l}
.ends sky130_fd_pr__res_high_po_1p41
.subckt sky130_fd_pr__res_high_po_5p73 r0 r1 b l=1
rbody r0 r1 {100*l}
.ends sky130_fd_pr__res_high_po_5p73
