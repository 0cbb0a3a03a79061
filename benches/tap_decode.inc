* Tap select decode

* Decode the tap index, the gain code plus 64, into the multiplexer's selects
* Each select ramps linearly with the distance from its own codes, so that a stepped index hands
* over between neighbouring codes within its edge and a transient sees no jump.
.subckt tap_decode vdd vss index sel_lo_0 sel_lo_1 sel_lo_2 sel_lo_3 sel_lo_4 sel_lo_5 sel_lo_6
+ sel_lo_7 sel_lo_b_0 sel_lo_b_1 sel_lo_b_2 sel_lo_b_3 sel_lo_b_4 sel_lo_b_5 sel_lo_b_6 sel_lo_b_7
+ sel_hi_0 sel_hi_1 sel_hi_2 sel_hi_3 sel_hi_4 sel_hi_5 sel_hi_6 sel_hi_7 sel_hi_8 sel_hi_9
+ sel_hi_10 sel_hi_11 sel_hi_12 sel_hi_13 sel_hi_14 sel_hi_15 sel_hi_b_0 sel_hi_b_1 sel_hi_b_2
+ sel_hi_b_3 sel_hi_b_4 sel_hi_b_5 sel_hi_b_6 sel_hi_b_7 sel_hi_b_8 sel_hi_b_9 sel_hi_b_10
+ sel_hi_b_11 sel_hi_b_12 sel_hi_b_13 sel_hi_b_14 sel_hi_b_15

bsel_lo_0 sel_lo_0 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 0 - 8*floor((v(index, vss) - 0)/8 + 0.5)))
bsel_lo_1 sel_lo_1 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 1 - 8*floor((v(index, vss) - 1)/8 + 0.5)))
bsel_lo_2 sel_lo_2 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 2 - 8*floor((v(index, vss) - 2)/8 + 0.5)))
bsel_lo_3 sel_lo_3 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 3 - 8*floor((v(index, vss) - 3)/8 + 0.5)))
bsel_lo_4 sel_lo_4 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 4 - 8*floor((v(index, vss) - 4)/8 + 0.5)))
bsel_lo_5 sel_lo_5 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 5 - 8*floor((v(index, vss) - 5)/8 + 0.5)))
bsel_lo_6 sel_lo_6 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 6 - 8*floor((v(index, vss) - 6)/8 + 0.5)))
bsel_lo_7 sel_lo_7 vss v = v(vdd, vss)*max(0, 1 - abs(v(index, vss) - 7 - 8*floor((v(index, vss) - 7)/8 + 0.5)))
bsel_lo_b_0 sel_lo_b_0 vss v = v(vdd, vss) - v(sel_lo_0, vss)
bsel_lo_b_1 sel_lo_b_1 vss v = v(vdd, vss) - v(sel_lo_1, vss)
bsel_lo_b_2 sel_lo_b_2 vss v = v(vdd, vss) - v(sel_lo_2, vss)
bsel_lo_b_3 sel_lo_b_3 vss v = v(vdd, vss) - v(sel_lo_3, vss)
bsel_lo_b_4 sel_lo_b_4 vss v = v(vdd, vss) - v(sel_lo_4, vss)
bsel_lo_b_5 sel_lo_b_5 vss v = v(vdd, vss) - v(sel_lo_5, vss)
bsel_lo_b_6 sel_lo_b_6 vss v = v(vdd, vss) - v(sel_lo_6, vss)
bsel_lo_b_7 sel_lo_b_7 vss v = v(vdd, vss) - v(sel_lo_7, vss)
bsel_hi_0 sel_hi_0 vss v = v(vdd, vss)*max(0, 1 - max(0, max(0 - v(index, vss), v(index, vss) - 7)))
bsel_hi_1 sel_hi_1 vss v = v(vdd, vss)*max(0, 1 - max(0, max(8 - v(index, vss), v(index, vss) - 15)))
bsel_hi_2 sel_hi_2 vss v = v(vdd, vss)*max(0, 1 - max(0, max(16 - v(index, vss), v(index, vss) - 23)))
bsel_hi_3 sel_hi_3 vss v = v(vdd, vss)*max(0, 1 - max(0, max(24 - v(index, vss), v(index, vss) - 31)))
bsel_hi_4 sel_hi_4 vss v = v(vdd, vss)*max(0, 1 - max(0, max(32 - v(index, vss), v(index, vss) - 39)))
bsel_hi_5 sel_hi_5 vss v = v(vdd, vss)*max(0, 1 - max(0, max(40 - v(index, vss), v(index, vss) - 47)))
bsel_hi_6 sel_hi_6 vss v = v(vdd, vss)*max(0, 1 - max(0, max(48 - v(index, vss), v(index, vss) - 55)))
bsel_hi_7 sel_hi_7 vss v = v(vdd, vss)*max(0, 1 - max(0, max(56 - v(index, vss), v(index, vss) - 63)))
bsel_hi_8 sel_hi_8 vss v = v(vdd, vss)*max(0, 1 - max(0, max(64 - v(index, vss), v(index, vss) - 71)))
bsel_hi_9 sel_hi_9 vss v = v(vdd, vss)*max(0, 1 - max(0, max(72 - v(index, vss), v(index, vss) - 79)))
bsel_hi_10 sel_hi_10 vss v = v(vdd, vss)*max(0, 1 - max(0, max(80 - v(index, vss), v(index, vss) - 87)))
bsel_hi_11 sel_hi_11 vss v = v(vdd, vss)*max(0, 1 - max(0, max(88 - v(index, vss), v(index, vss) - 95)))
bsel_hi_12 sel_hi_12 vss v = v(vdd, vss)*max(0, 1 - max(0, max(96 - v(index, vss), v(index, vss) - 103)))
bsel_hi_13 sel_hi_13 vss v = v(vdd, vss)*max(0, 1 - max(0, max(104 - v(index, vss), v(index, vss) - 111)))
bsel_hi_14 sel_hi_14 vss v = v(vdd, vss)*max(0, 1 - max(0, max(112 - v(index, vss), v(index, vss) - 119)))
bsel_hi_15 sel_hi_15 vss v = v(vdd, vss)*max(0, 1 - max(0, max(120 - v(index, vss), v(index, vss) - 127)))
bsel_hi_b_0 sel_hi_b_0 vss v = v(vdd, vss) - v(sel_hi_0, vss)
bsel_hi_b_1 sel_hi_b_1 vss v = v(vdd, vss) - v(sel_hi_1, vss)
bsel_hi_b_2 sel_hi_b_2 vss v = v(vdd, vss) - v(sel_hi_2, vss)
bsel_hi_b_3 sel_hi_b_3 vss v = v(vdd, vss) - v(sel_hi_3, vss)
bsel_hi_b_4 sel_hi_b_4 vss v = v(vdd, vss) - v(sel_hi_4, vss)
bsel_hi_b_5 sel_hi_b_5 vss v = v(vdd, vss) - v(sel_hi_5, vss)
bsel_hi_b_6 sel_hi_b_6 vss v = v(vdd, vss) - v(sel_hi_6, vss)
bsel_hi_b_7 sel_hi_b_7 vss v = v(vdd, vss) - v(sel_hi_7, vss)
bsel_hi_b_8 sel_hi_b_8 vss v = v(vdd, vss) - v(sel_hi_8, vss)
bsel_hi_b_9 sel_hi_b_9 vss v = v(vdd, vss) - v(sel_hi_9, vss)
bsel_hi_b_10 sel_hi_b_10 vss v = v(vdd, vss) - v(sel_hi_10, vss)
bsel_hi_b_11 sel_hi_b_11 vss v = v(vdd, vss) - v(sel_hi_11, vss)
bsel_hi_b_12 sel_hi_b_12 vss v = v(vdd, vss) - v(sel_hi_12, vss)
bsel_hi_b_13 sel_hi_b_13 vss v = v(vdd, vss) - v(sel_hi_13, vss)
bsel_hi_b_14 sel_hi_b_14 vss v = v(vdd, vss) - v(sel_hi_14, vss)
bsel_hi_b_15 sel_hi_b_15 vss v = v(vdd, vss) - v(sel_hi_15, vss)
.ends tap_decode
