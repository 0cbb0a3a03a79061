signal converter linearity

* Supply and inputs
vdd avdd 0 {vdd}
vin src 0 dc 0.9
vout out 0 dc 0.9

* Signal converter at gain code 0
rsig_e src sig_in 10meg
csig_e sig_in 0 20p
isig_b avdd sig_ib 0.5u
xsig_v2i avdd 0 sig_ib sig_in sig_sense sig_top out v2i
xsig_str 0 sig_top sig_t[0] sig_t[1] sig_t[2] sig_t[3] sig_t[4] sig_t[5] sig_t[6] sig_t[7] sig_t[8]
+ sig_t[9] sig_t[10] sig_t[11] sig_t[12] sig_t[13] sig_t[14] sig_t[15] sig_t[16] sig_t[17] sig_t[18]
+ sig_t[19] sig_t[20] sig_t[21] sig_t[22] sig_t[23] sig_t[24] sig_t[25] sig_t[26] sig_t[27]
+ sig_t[28] sig_t[29] sig_t[30] sig_t[31] sig_t[32] sig_t[33] sig_t[34] sig_t[35] sig_t[36]
+ sig_t[37] sig_t[38] sig_t[39] sig_t[40] sig_t[41] sig_t[42] sig_t[43] sig_t[44] sig_t[45]
+ sig_t[46] sig_t[47] sig_t[48] sig_t[49] sig_t[50] sig_t[51] sig_t[52] sig_t[53] sig_t[54]
+ sig_t[55] sig_t[56] sig_t[57] sig_t[58] sig_t[59] sig_t[60] sig_t[61] sig_t[62] sig_t[63]
+ sig_t[64] sig_t[65] sig_t[66] sig_t[67] sig_t[68] sig_t[69] sig_t[70] sig_t[71] sig_t[72]
+ sig_t[73] sig_t[74] sig_t[75] sig_t[76] sig_t[77] sig_t[78] sig_t[79] sig_t[80] sig_t[81]
+ sig_t[82] sig_t[83] sig_t[84] sig_t[85] sig_t[86] sig_t[87] sig_t[88] sig_t[89] sig_t[90]
+ sig_t[91] sig_t[92] sig_t[93] sig_t[94] sig_t[95] sig_t[96] sig_t[97] sig_t[98] sig_t[99]
+ sig_t[100] sig_t[101] sig_t[102] sig_t[103] sig_t[104] sig_t[105] sig_t[106] sig_t[107] sig_t[108]
+ sig_t[109] sig_t[110] sig_t[111] sig_t[112] sig_t[113] sig_t[114] sig_t[115] sig_t[116] sig_t[117]
+ sig_t[118] sig_t[119] sig_t[120] sig_t[121] sig_t[122] sig_t[123] sig_t[124] sig_t[125] sig_t[126]
+ sig_t[127] signal_string
xsig_mux avdd 0 sig_sense sig_t[0] sig_t[1] sig_t[2] sig_t[3] sig_t[4] sig_t[5] sig_t[6] sig_t[7]
+ sig_t[8] sig_t[9] sig_t[10] sig_t[11] sig_t[12] sig_t[13] sig_t[14] sig_t[15] sig_t[16] sig_t[17]
+ sig_t[18] sig_t[19] sig_t[20] sig_t[21] sig_t[22] sig_t[23] sig_t[24] sig_t[25] sig_t[26]
+ sig_t[27] sig_t[28] sig_t[29] sig_t[30] sig_t[31] sig_t[32] sig_t[33] sig_t[34] sig_t[35]
+ sig_t[36] sig_t[37] sig_t[38] sig_t[39] sig_t[40] sig_t[41] sig_t[42] sig_t[43] sig_t[44]
+ sig_t[45] sig_t[46] sig_t[47] sig_t[48] sig_t[49] sig_t[50] sig_t[51] sig_t[52] sig_t[53]
+ sig_t[54] sig_t[55] sig_t[56] sig_t[57] sig_t[58] sig_t[59] sig_t[60] sig_t[61] sig_t[62]
+ sig_t[63] sig_t[64] sig_t[65] sig_t[66] sig_t[67] sig_t[68] sig_t[69] sig_t[70] sig_t[71]
+ sig_t[72] sig_t[73] sig_t[74] sig_t[75] sig_t[76] sig_t[77] sig_t[78] sig_t[79] sig_t[80]
+ sig_t[81] sig_t[82] sig_t[83] sig_t[84] sig_t[85] sig_t[86] sig_t[87] sig_t[88] sig_t[89]
+ sig_t[90] sig_t[91] sig_t[92] sig_t[93] sig_t[94] sig_t[95] sig_t[96] sig_t[97] sig_t[98]
+ sig_t[99] sig_t[100] sig_t[101] sig_t[102] sig_t[103] sig_t[104] sig_t[105] sig_t[106] sig_t[107]
+ sig_t[108] sig_t[109] sig_t[110] sig_t[111] sig_t[112] sig_t[113] sig_t[114] sig_t[115] sig_t[116]
+ sig_t[117] sig_t[118] sig_t[119] sig_t[120] sig_t[121] sig_t[122] sig_t[123] sig_t[124] sig_t[125]
+ sig_t[126] sig_t[127] avdd 0 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0 0 0 avdd
+ 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd 0 avdd avdd avdd avdd avdd avdd avdd tap_mux

.control
save i(vout) v(sig_in)

* Sweep nine inputs from 0.65 V to 1.15 V
* Tighten the tolerance, because the error sought is some ppm of the current.
option reltol=1e-6 abstol=1e-15
dc vin 0.65 1.15 0.0625
let current = i(vout)
let input = v(sig_in)
let last = length(current) - 1

* Fit the endpoints and refer the deviation to the input
let slope = (current[last] - current[0])/(input[last] - input[0])
let error = (current - current[0])/slope - (input - input[0])
let worst = 1000*vecmax(abs(error))
let low = 1e6*current[0]
let high = 1e6*current[last]
echo "inl_mv = $&worst"
echo "i_low_ua = $&low"
echo "i_high_ua = $&high"
.endc
.end
