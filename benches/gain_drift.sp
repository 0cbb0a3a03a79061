converter gain drift

* Supply and inputs
vdd avdd 0 {vdd}
vin src 0 dc 0.9
vref refsrc 0 dc 1.2

* Signal converter at gain code -64
rm64_e src m64_in 10meg
cm64_e m64_in 0 20p
im64_b avdd m64_ib 0.5u
xm64_v2i avdd 0 m64_ib m64_in m64_sense m64_top out_m64 v2i
xm64_str 0 m64_top m64_t[0] m64_t[1] m64_t[2] m64_t[3] m64_t[4] m64_t[5] m64_t[6] m64_t[7] m64_t[8]
+ m64_t[9] m64_t[10] m64_t[11] m64_t[12] m64_t[13] m64_t[14] m64_t[15] m64_t[16] m64_t[17] m64_t[18]
+ m64_t[19] m64_t[20] m64_t[21] m64_t[22] m64_t[23] m64_t[24] m64_t[25] m64_t[26] m64_t[27]
+ m64_t[28] m64_t[29] m64_t[30] m64_t[31] m64_t[32] m64_t[33] m64_t[34] m64_t[35] m64_t[36]
+ m64_t[37] m64_t[38] m64_t[39] m64_t[40] m64_t[41] m64_t[42] m64_t[43] m64_t[44] m64_t[45]
+ m64_t[46] m64_t[47] m64_t[48] m64_t[49] m64_t[50] m64_t[51] m64_t[52] m64_t[53] m64_t[54]
+ m64_t[55] m64_t[56] m64_t[57] m64_t[58] m64_t[59] m64_t[60] m64_t[61] m64_t[62] m64_t[63]
+ m64_t[64] m64_t[65] m64_t[66] m64_t[67] m64_t[68] m64_t[69] m64_t[70] m64_t[71] m64_t[72]
+ m64_t[73] m64_t[74] m64_t[75] m64_t[76] m64_t[77] m64_t[78] m64_t[79] m64_t[80] m64_t[81]
+ m64_t[82] m64_t[83] m64_t[84] m64_t[85] m64_t[86] m64_t[87] m64_t[88] m64_t[89] m64_t[90]
+ m64_t[91] m64_t[92] m64_t[93] m64_t[94] m64_t[95] m64_t[96] m64_t[97] m64_t[98] m64_t[99]
+ m64_t[100] m64_t[101] m64_t[102] m64_t[103] m64_t[104] m64_t[105] m64_t[106] m64_t[107] m64_t[108]
+ m64_t[109] m64_t[110] m64_t[111] m64_t[112] m64_t[113] m64_t[114] m64_t[115] m64_t[116] m64_t[117]
+ m64_t[118] m64_t[119] m64_t[120] m64_t[121] m64_t[122] m64_t[123] m64_t[124] m64_t[125] m64_t[126]
+ m64_t[127] signal_string
xm64_mux avdd 0 m64_sense m64_t[0] m64_t[1] m64_t[2] m64_t[3] m64_t[4] m64_t[5] m64_t[6] m64_t[7]
+ m64_t[8] m64_t[9] m64_t[10] m64_t[11] m64_t[12] m64_t[13] m64_t[14] m64_t[15] m64_t[16] m64_t[17]
+ m64_t[18] m64_t[19] m64_t[20] m64_t[21] m64_t[22] m64_t[23] m64_t[24] m64_t[25] m64_t[26]
+ m64_t[27] m64_t[28] m64_t[29] m64_t[30] m64_t[31] m64_t[32] m64_t[33] m64_t[34] m64_t[35]
+ m64_t[36] m64_t[37] m64_t[38] m64_t[39] m64_t[40] m64_t[41] m64_t[42] m64_t[43] m64_t[44]
+ m64_t[45] m64_t[46] m64_t[47] m64_t[48] m64_t[49] m64_t[50] m64_t[51] m64_t[52] m64_t[53]
+ m64_t[54] m64_t[55] m64_t[56] m64_t[57] m64_t[58] m64_t[59] m64_t[60] m64_t[61] m64_t[62]
+ m64_t[63] m64_t[64] m64_t[65] m64_t[66] m64_t[67] m64_t[68] m64_t[69] m64_t[70] m64_t[71]
+ m64_t[72] m64_t[73] m64_t[74] m64_t[75] m64_t[76] m64_t[77] m64_t[78] m64_t[79] m64_t[80]
+ m64_t[81] m64_t[82] m64_t[83] m64_t[84] m64_t[85] m64_t[86] m64_t[87] m64_t[88] m64_t[89]
+ m64_t[90] m64_t[91] m64_t[92] m64_t[93] m64_t[94] m64_t[95] m64_t[96] m64_t[97] m64_t[98]
+ m64_t[99] m64_t[100] m64_t[101] m64_t[102] m64_t[103] m64_t[104] m64_t[105] m64_t[106] m64_t[107]
+ m64_t[108] m64_t[109] m64_t[110] m64_t[111] m64_t[112] m64_t[113] m64_t[114] m64_t[115] m64_t[116]
+ m64_t[117] m64_t[118] m64_t[119] m64_t[120] m64_t[121] m64_t[122] m64_t[123] m64_t[124] m64_t[125]
+ m64_t[126] m64_t[127] avdd 0 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd tap_mux
vout_m64 out_m64 0 dc 0.9

* Signal converter at gain code 0
rz0_e src z0_in 10meg
cz0_e z0_in 0 20p
iz0_b avdd z0_ib 0.5u
xz0_v2i avdd 0 z0_ib z0_in z0_sense z0_top out_z0 v2i
xz0_str 0 z0_top z0_t[0] z0_t[1] z0_t[2] z0_t[3] z0_t[4] z0_t[5] z0_t[6] z0_t[7] z0_t[8] z0_t[9]
+ z0_t[10] z0_t[11] z0_t[12] z0_t[13] z0_t[14] z0_t[15] z0_t[16] z0_t[17] z0_t[18] z0_t[19] z0_t[20]
+ z0_t[21] z0_t[22] z0_t[23] z0_t[24] z0_t[25] z0_t[26] z0_t[27] z0_t[28] z0_t[29] z0_t[30] z0_t[31]
+ z0_t[32] z0_t[33] z0_t[34] z0_t[35] z0_t[36] z0_t[37] z0_t[38] z0_t[39] z0_t[40] z0_t[41] z0_t[42]
+ z0_t[43] z0_t[44] z0_t[45] z0_t[46] z0_t[47] z0_t[48] z0_t[49] z0_t[50] z0_t[51] z0_t[52] z0_t[53]
+ z0_t[54] z0_t[55] z0_t[56] z0_t[57] z0_t[58] z0_t[59] z0_t[60] z0_t[61] z0_t[62] z0_t[63] z0_t[64]
+ z0_t[65] z0_t[66] z0_t[67] z0_t[68] z0_t[69] z0_t[70] z0_t[71] z0_t[72] z0_t[73] z0_t[74] z0_t[75]
+ z0_t[76] z0_t[77] z0_t[78] z0_t[79] z0_t[80] z0_t[81] z0_t[82] z0_t[83] z0_t[84] z0_t[85] z0_t[86]
+ z0_t[87] z0_t[88] z0_t[89] z0_t[90] z0_t[91] z0_t[92] z0_t[93] z0_t[94] z0_t[95] z0_t[96] z0_t[97]
+ z0_t[98] z0_t[99] z0_t[100] z0_t[101] z0_t[102] z0_t[103] z0_t[104] z0_t[105] z0_t[106] z0_t[107]
+ z0_t[108] z0_t[109] z0_t[110] z0_t[111] z0_t[112] z0_t[113] z0_t[114] z0_t[115] z0_t[116]
+ z0_t[117] z0_t[118] z0_t[119] z0_t[120] z0_t[121] z0_t[122] z0_t[123] z0_t[124] z0_t[125]
+ z0_t[126] z0_t[127] signal_string
xz0_mux avdd 0 z0_sense z0_t[0] z0_t[1] z0_t[2] z0_t[3] z0_t[4] z0_t[5] z0_t[6] z0_t[7] z0_t[8]
+ z0_t[9] z0_t[10] z0_t[11] z0_t[12] z0_t[13] z0_t[14] z0_t[15] z0_t[16] z0_t[17] z0_t[18] z0_t[19]
+ z0_t[20] z0_t[21] z0_t[22] z0_t[23] z0_t[24] z0_t[25] z0_t[26] z0_t[27] z0_t[28] z0_t[29] z0_t[30]
+ z0_t[31] z0_t[32] z0_t[33] z0_t[34] z0_t[35] z0_t[36] z0_t[37] z0_t[38] z0_t[39] z0_t[40] z0_t[41]
+ z0_t[42] z0_t[43] z0_t[44] z0_t[45] z0_t[46] z0_t[47] z0_t[48] z0_t[49] z0_t[50] z0_t[51] z0_t[52]
+ z0_t[53] z0_t[54] z0_t[55] z0_t[56] z0_t[57] z0_t[58] z0_t[59] z0_t[60] z0_t[61] z0_t[62] z0_t[63]
+ z0_t[64] z0_t[65] z0_t[66] z0_t[67] z0_t[68] z0_t[69] z0_t[70] z0_t[71] z0_t[72] z0_t[73] z0_t[74]
+ z0_t[75] z0_t[76] z0_t[77] z0_t[78] z0_t[79] z0_t[80] z0_t[81] z0_t[82] z0_t[83] z0_t[84] z0_t[85]
+ z0_t[86] z0_t[87] z0_t[88] z0_t[89] z0_t[90] z0_t[91] z0_t[92] z0_t[93] z0_t[94] z0_t[95] z0_t[96]
+ z0_t[97] z0_t[98] z0_t[99] z0_t[100] z0_t[101] z0_t[102] z0_t[103] z0_t[104] z0_t[105] z0_t[106]
+ z0_t[107] z0_t[108] z0_t[109] z0_t[110] z0_t[111] z0_t[112] z0_t[113] z0_t[114] z0_t[115]
+ z0_t[116] z0_t[117] z0_t[118] z0_t[119] z0_t[120] z0_t[121] z0_t[122] z0_t[123] z0_t[124]
+ z0_t[125] z0_t[126] z0_t[127] avdd 0 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0
+ 0 0 avdd 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd 0 avdd avdd avdd avdd avdd avdd
+ avdd tap_mux
vout_z0 out_z0 0 dc 0.9

* Signal converter at gain code 63
rp63_e src p63_in 10meg
cp63_e p63_in 0 20p
ip63_b avdd p63_ib 0.5u
xp63_v2i avdd 0 p63_ib p63_in p63_sense p63_top out_p63 v2i
xp63_str 0 p63_top p63_t[0] p63_t[1] p63_t[2] p63_t[3] p63_t[4] p63_t[5] p63_t[6] p63_t[7] p63_t[8]
+ p63_t[9] p63_t[10] p63_t[11] p63_t[12] p63_t[13] p63_t[14] p63_t[15] p63_t[16] p63_t[17] p63_t[18]
+ p63_t[19] p63_t[20] p63_t[21] p63_t[22] p63_t[23] p63_t[24] p63_t[25] p63_t[26] p63_t[27]
+ p63_t[28] p63_t[29] p63_t[30] p63_t[31] p63_t[32] p63_t[33] p63_t[34] p63_t[35] p63_t[36]
+ p63_t[37] p63_t[38] p63_t[39] p63_t[40] p63_t[41] p63_t[42] p63_t[43] p63_t[44] p63_t[45]
+ p63_t[46] p63_t[47] p63_t[48] p63_t[49] p63_t[50] p63_t[51] p63_t[52] p63_t[53] p63_t[54]
+ p63_t[55] p63_t[56] p63_t[57] p63_t[58] p63_t[59] p63_t[60] p63_t[61] p63_t[62] p63_t[63]
+ p63_t[64] p63_t[65] p63_t[66] p63_t[67] p63_t[68] p63_t[69] p63_t[70] p63_t[71] p63_t[72]
+ p63_t[73] p63_t[74] p63_t[75] p63_t[76] p63_t[77] p63_t[78] p63_t[79] p63_t[80] p63_t[81]
+ p63_t[82] p63_t[83] p63_t[84] p63_t[85] p63_t[86] p63_t[87] p63_t[88] p63_t[89] p63_t[90]
+ p63_t[91] p63_t[92] p63_t[93] p63_t[94] p63_t[95] p63_t[96] p63_t[97] p63_t[98] p63_t[99]
+ p63_t[100] p63_t[101] p63_t[102] p63_t[103] p63_t[104] p63_t[105] p63_t[106] p63_t[107] p63_t[108]
+ p63_t[109] p63_t[110] p63_t[111] p63_t[112] p63_t[113] p63_t[114] p63_t[115] p63_t[116] p63_t[117]
+ p63_t[118] p63_t[119] p63_t[120] p63_t[121] p63_t[122] p63_t[123] p63_t[124] p63_t[125] p63_t[126]
+ p63_t[127] signal_string
xp63_mux avdd 0 p63_sense p63_t[0] p63_t[1] p63_t[2] p63_t[3] p63_t[4] p63_t[5] p63_t[6] p63_t[7]
+ p63_t[8] p63_t[9] p63_t[10] p63_t[11] p63_t[12] p63_t[13] p63_t[14] p63_t[15] p63_t[16] p63_t[17]
+ p63_t[18] p63_t[19] p63_t[20] p63_t[21] p63_t[22] p63_t[23] p63_t[24] p63_t[25] p63_t[26]
+ p63_t[27] p63_t[28] p63_t[29] p63_t[30] p63_t[31] p63_t[32] p63_t[33] p63_t[34] p63_t[35]
+ p63_t[36] p63_t[37] p63_t[38] p63_t[39] p63_t[40] p63_t[41] p63_t[42] p63_t[43] p63_t[44]
+ p63_t[45] p63_t[46] p63_t[47] p63_t[48] p63_t[49] p63_t[50] p63_t[51] p63_t[52] p63_t[53]
+ p63_t[54] p63_t[55] p63_t[56] p63_t[57] p63_t[58] p63_t[59] p63_t[60] p63_t[61] p63_t[62]
+ p63_t[63] p63_t[64] p63_t[65] p63_t[66] p63_t[67] p63_t[68] p63_t[69] p63_t[70] p63_t[71]
+ p63_t[72] p63_t[73] p63_t[74] p63_t[75] p63_t[76] p63_t[77] p63_t[78] p63_t[79] p63_t[80]
+ p63_t[81] p63_t[82] p63_t[83] p63_t[84] p63_t[85] p63_t[86] p63_t[87] p63_t[88] p63_t[89]
+ p63_t[90] p63_t[91] p63_t[92] p63_t[93] p63_t[94] p63_t[95] p63_t[96] p63_t[97] p63_t[98]
+ p63_t[99] p63_t[100] p63_t[101] p63_t[102] p63_t[103] p63_t[104] p63_t[105] p63_t[106] p63_t[107]
+ p63_t[108] p63_t[109] p63_t[110] p63_t[111] p63_t[112] p63_t[113] p63_t[114] p63_t[115] p63_t[116]
+ p63_t[117] p63_t[118] p63_t[119] p63_t[120] p63_t[121] p63_t[122] p63_t[123] p63_t[124] p63_t[125]
+ p63_t[126] p63_t[127] 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd 0
+ tap_mux
vout_p63 out_p63 0 dc 0.9

* Reference converter
rref_e refsrc ref_in 100
iref_b avdd ref_ib 0.5u
xref_v2i avdd 0 ref_ib ref_in ref_top ref_top out_ref v2i
xref_str 0 ref_top reference_string
vout_ref out_ref 0 dc 0.9

.control
save i(vout_m64) i(vout_z0) i(vout_p63) i(vout_ref)

* Sweep both ends of the input span at 0 C and at 70 C
* Tighten the tolerance far below the default, because the drift sought is some ppm.
option reltol=1e-6 abstol=1e-15
dc vin 0.65 1.15 0.5 temp 0 70 70
let reference = i(vout_ref)
set worst = 0

* Compare the gains, each the signal slope over the span times 1.2 V over the reference current
foreach code m64 z0 p63
  let signal = i(vout_$code)
  let cold = 1.2*(signal[1] - signal[0])/0.5/reference[0]
  let hot = 1.2*(signal[3] - signal[2])/0.5/reference[2]
  let change = 100*abs(hot/cold - 1)
  echo code $code gain at 0 C $&cold at 70 C $&hot change $&change %
  if change > $worst
    set worst = "$&change"
  end
end

echo "change_pct = $worst"
.endc
.end
