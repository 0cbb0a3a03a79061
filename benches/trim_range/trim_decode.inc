* Offset trim decode

* Decode the index, the offset code plus 64, into the two's complement trim word
* Each bit follows the straight line between its values at the neighbouring whole codes, so that a
* stepped index changes the word without a jump. Bit 6 is inverted, because the code is the index
* less 64.
.subckt trim_decode vdd vss index trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_b_0 trim_b_1
+ trim_b_2 trim_b_3 trim_b_4 trim_b_5 trim_b_6

btrim_0 trim_0 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/1) - 2*floor((floor(v(index, vss)))/2)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/1) - 2*floor((floor(v(index, vss)) + 1)/2)))
btrim_1 trim_1 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/2) - 2*floor((floor(v(index, vss)))/4)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/2) - 2*floor((floor(v(index, vss)) + 1)/4)))
btrim_2 trim_2 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/4) - 2*floor((floor(v(index, vss)))/8)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/4) - 2*floor((floor(v(index, vss)) + 1)/8)))
btrim_3 trim_3 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/8) - 2*floor((floor(v(index, vss)))/16)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/8) - 2*floor((floor(v(index, vss)) + 1)/16)))
btrim_4 trim_4 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/16) - 2*floor((floor(v(index, vss)))/32)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/16) - 2*floor((floor(v(index, vss)) + 1)/32)))
btrim_5 trim_5 vss v = v(vdd, vss)*((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/32) - 2*floor((floor(v(index, vss)))/64)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/32) - 2*floor((floor(v(index, vss)) + 1)/64)))
btrim_6 trim_6 vss v = v(vdd, vss)*(1 - ((1 - (v(index, vss) - floor(v(index, vss))))*(floor((floor(v(index, vss)))/64) - 2*floor((floor(v(index, vss)))/128)) + (v(index, vss) - floor(v(index, vss)))*(floor((floor(v(index, vss)) + 1)/64) - 2*floor((floor(v(index, vss)) + 1)/128))))
btrim_b_0 trim_b_0 vss v = v(vdd, vss) - v(trim_0, vss)
btrim_b_1 trim_b_1 vss v = v(vdd, vss) - v(trim_1, vss)
btrim_b_2 trim_b_2 vss v = v(vdd, vss) - v(trim_2, vss)
btrim_b_3 trim_b_3 vss v = v(vdd, vss) - v(trim_3, vss)
btrim_b_4 trim_b_4 vss v = v(vdd, vss) - v(trim_4, vss)
btrim_b_5 trim_b_5 vss v = v(vdd, vss) - v(trim_5, vss)
btrim_b_6 trim_b_6 vss v = v(vdd, vss) - v(trim_6, vss)
.ends trim_decode
