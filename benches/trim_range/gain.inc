* Gain trim range and step

* Supplies and inputs
vtg_dd tg_vdd 0 {vdd}
vtg_low tg_lowsrc 0 dc 0.65
vtg_high tg_highsrc 0 dc 1.15
vtg_ref tg_refsrc 0 dc 1.2
vtg_lowout tg_lowout 0 dc 0.9
vtg_highout tg_highout 0 dc 0.9
vtg_refout tg_refout 0 dc 0.9

* Decode the tap selects from the swept tap index, which is the code plus 64
vtg_code tg_code 0 dc 64
btg_lo0 tg_lo0 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 0) < 0.5) ? {vdd} : 0
btg_lo1 tg_lo1 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 1) < 0.5) ? {vdd} : 0
btg_lo2 tg_lo2 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 2) < 0.5) ? {vdd} : 0
btg_lo3 tg_lo3 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 3) < 0.5) ? {vdd} : 0
btg_lo4 tg_lo4 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 4) < 0.5) ? {vdd} : 0
btg_lo5 tg_lo5 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 5) < 0.5) ? {vdd} : 0
btg_lo6 tg_lo6 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 6) < 0.5) ? {vdd} : 0
btg_lo7 tg_lo7 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 7) < 0.5) ? {vdd} : 0
btg_lob0 tg_lob0 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 0) < 0.5) ? 0 : {vdd}
btg_lob1 tg_lob1 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 1) < 0.5) ? 0 : {vdd}
btg_lob2 tg_lob2 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 2) < 0.5) ? 0 : {vdd}
btg_lob3 tg_lob3 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 3) < 0.5) ? 0 : {vdd}
btg_lob4 tg_lob4 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 4) < 0.5) ? 0 : {vdd}
btg_lob5 tg_lob5 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 5) < 0.5) ? 0 : {vdd}
btg_lob6 tg_lob6 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 6) < 0.5) ? 0 : {vdd}
btg_lob7 tg_lob7 0 v = (abs((floor(v(tg_code) + 0.5) - 8*floor(floor(v(tg_code) + 0.5)/8)) - 7) < 0.5) ? 0 : {vdd}
btg_hi0 tg_hi0 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 0) < 0.5) ? {vdd} : 0
btg_hi1 tg_hi1 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 1) < 0.5) ? {vdd} : 0
btg_hi2 tg_hi2 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 2) < 0.5) ? {vdd} : 0
btg_hi3 tg_hi3 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 3) < 0.5) ? {vdd} : 0
btg_hi4 tg_hi4 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 4) < 0.5) ? {vdd} : 0
btg_hi5 tg_hi5 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 5) < 0.5) ? {vdd} : 0
btg_hi6 tg_hi6 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 6) < 0.5) ? {vdd} : 0
btg_hi7 tg_hi7 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 7) < 0.5) ? {vdd} : 0
btg_hi8 tg_hi8 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 8) < 0.5) ? {vdd} : 0
btg_hi9 tg_hi9 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 9) < 0.5) ? {vdd} : 0
btg_hi10 tg_hi10 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 10) < 0.5) ? {vdd} : 0
btg_hi11 tg_hi11 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 11) < 0.5) ? {vdd} : 0
btg_hi12 tg_hi12 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 12) < 0.5) ? {vdd} : 0
btg_hi13 tg_hi13 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 13) < 0.5) ? {vdd} : 0
btg_hi14 tg_hi14 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 14) < 0.5) ? {vdd} : 0
btg_hi15 tg_hi15 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 15) < 0.5) ? {vdd} : 0
btg_hib0 tg_hib0 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 0) < 0.5) ? 0 : {vdd}
btg_hib1 tg_hib1 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 1) < 0.5) ? 0 : {vdd}
btg_hib2 tg_hib2 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 2) < 0.5) ? 0 : {vdd}
btg_hib3 tg_hib3 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 3) < 0.5) ? 0 : {vdd}
btg_hib4 tg_hib4 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 4) < 0.5) ? 0 : {vdd}
btg_hib5 tg_hib5 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 5) < 0.5) ? 0 : {vdd}
btg_hib6 tg_hib6 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 6) < 0.5) ? 0 : {vdd}
btg_hib7 tg_hib7 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 7) < 0.5) ? 0 : {vdd}
btg_hib8 tg_hib8 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 8) < 0.5) ? 0 : {vdd}
btg_hib9 tg_hib9 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 9) < 0.5) ? 0 : {vdd}
btg_hib10 tg_hib10 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 10) < 0.5) ? 0 : {vdd}
btg_hib11 tg_hib11 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 11) < 0.5) ? 0 : {vdd}
btg_hib12 tg_hib12 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 12) < 0.5) ? 0 : {vdd}
btg_hib13 tg_hib13 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 13) < 0.5) ? 0 : {vdd}
btg_hib14 tg_hib14 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 14) < 0.5) ? 0 : {vdd}
btg_hib15 tg_hib15 0 v = (abs(floor(floor(v(tg_code) + 0.5)/8) - 15) < 0.5) ? 0 : {vdd}

* Signal converter at 0.65 V
rtg_low_e tg_lowsrc tg_low_in 10meg
ctg_low_e tg_low_in 0 20p
itg_low_b tg_vdd tg_low_ib 0.5u
xtg_low_v2i tg_vdd 0 tg_low_ib tg_low_in tg_low_sense tg_low_top tg_lowout v2i
xtg_low_str 0 tg_low_top tg_low_t[0] tg_low_t[1] tg_low_t[2] tg_low_t[3] tg_low_t[4] tg_low_t[5]
+ tg_low_t[6] tg_low_t[7] tg_low_t[8] tg_low_t[9] tg_low_t[10] tg_low_t[11] tg_low_t[12]
+ tg_low_t[13] tg_low_t[14] tg_low_t[15] tg_low_t[16] tg_low_t[17] tg_low_t[18] tg_low_t[19]
+ tg_low_t[20] tg_low_t[21] tg_low_t[22] tg_low_t[23] tg_low_t[24] tg_low_t[25] tg_low_t[26]
+ tg_low_t[27] tg_low_t[28] tg_low_t[29] tg_low_t[30] tg_low_t[31] tg_low_t[32] tg_low_t[33]
+ tg_low_t[34] tg_low_t[35] tg_low_t[36] tg_low_t[37] tg_low_t[38] tg_low_t[39] tg_low_t[40]
+ tg_low_t[41] tg_low_t[42] tg_low_t[43] tg_low_t[44] tg_low_t[45] tg_low_t[46] tg_low_t[47]
+ tg_low_t[48] tg_low_t[49] tg_low_t[50] tg_low_t[51] tg_low_t[52] tg_low_t[53] tg_low_t[54]
+ tg_low_t[55] tg_low_t[56] tg_low_t[57] tg_low_t[58] tg_low_t[59] tg_low_t[60] tg_low_t[61]
+ tg_low_t[62] tg_low_t[63] tg_low_t[64] tg_low_t[65] tg_low_t[66] tg_low_t[67] tg_low_t[68]
+ tg_low_t[69] tg_low_t[70] tg_low_t[71] tg_low_t[72] tg_low_t[73] tg_low_t[74] tg_low_t[75]
+ tg_low_t[76] tg_low_t[77] tg_low_t[78] tg_low_t[79] tg_low_t[80] tg_low_t[81] tg_low_t[82]
+ tg_low_t[83] tg_low_t[84] tg_low_t[85] tg_low_t[86] tg_low_t[87] tg_low_t[88] tg_low_t[89]
+ tg_low_t[90] tg_low_t[91] tg_low_t[92] tg_low_t[93] tg_low_t[94] tg_low_t[95] tg_low_t[96]
+ tg_low_t[97] tg_low_t[98] tg_low_t[99] tg_low_t[100] tg_low_t[101] tg_low_t[102] tg_low_t[103]
+ tg_low_t[104] tg_low_t[105] tg_low_t[106] tg_low_t[107] tg_low_t[108] tg_low_t[109] tg_low_t[110]
+ tg_low_t[111] tg_low_t[112] tg_low_t[113] tg_low_t[114] tg_low_t[115] tg_low_t[116] tg_low_t[117]
+ tg_low_t[118] tg_low_t[119] tg_low_t[120] tg_low_t[121] tg_low_t[122] tg_low_t[123] tg_low_t[124]
+ tg_low_t[125] tg_low_t[126] tg_low_t[127] signal_string
xtg_low_mux tg_vdd 0 tg_low_sense tg_low_t[0] tg_low_t[1] tg_low_t[2] tg_low_t[3] tg_low_t[4]
+ tg_low_t[5] tg_low_t[6] tg_low_t[7] tg_low_t[8] tg_low_t[9] tg_low_t[10] tg_low_t[11] tg_low_t[12]
+ tg_low_t[13] tg_low_t[14] tg_low_t[15] tg_low_t[16] tg_low_t[17] tg_low_t[18] tg_low_t[19]
+ tg_low_t[20] tg_low_t[21] tg_low_t[22] tg_low_t[23] tg_low_t[24] tg_low_t[25] tg_low_t[26]
+ tg_low_t[27] tg_low_t[28] tg_low_t[29] tg_low_t[30] tg_low_t[31] tg_low_t[32] tg_low_t[33]
+ tg_low_t[34] tg_low_t[35] tg_low_t[36] tg_low_t[37] tg_low_t[38] tg_low_t[39] tg_low_t[40]
+ tg_low_t[41] tg_low_t[42] tg_low_t[43] tg_low_t[44] tg_low_t[45] tg_low_t[46] tg_low_t[47]
+ tg_low_t[48] tg_low_t[49] tg_low_t[50] tg_low_t[51] tg_low_t[52] tg_low_t[53] tg_low_t[54]
+ tg_low_t[55] tg_low_t[56] tg_low_t[57] tg_low_t[58] tg_low_t[59] tg_low_t[60] tg_low_t[61]
+ tg_low_t[62] tg_low_t[63] tg_low_t[64] tg_low_t[65] tg_low_t[66] tg_low_t[67] tg_low_t[68]
+ tg_low_t[69] tg_low_t[70] tg_low_t[71] tg_low_t[72] tg_low_t[73] tg_low_t[74] tg_low_t[75]
+ tg_low_t[76] tg_low_t[77] tg_low_t[78] tg_low_t[79] tg_low_t[80] tg_low_t[81] tg_low_t[82]
+ tg_low_t[83] tg_low_t[84] tg_low_t[85] tg_low_t[86] tg_low_t[87] tg_low_t[88] tg_low_t[89]
+ tg_low_t[90] tg_low_t[91] tg_low_t[92] tg_low_t[93] tg_low_t[94] tg_low_t[95] tg_low_t[96]
+ tg_low_t[97] tg_low_t[98] tg_low_t[99] tg_low_t[100] tg_low_t[101] tg_low_t[102] tg_low_t[103]
+ tg_low_t[104] tg_low_t[105] tg_low_t[106] tg_low_t[107] tg_low_t[108] tg_low_t[109] tg_low_t[110]
+ tg_low_t[111] tg_low_t[112] tg_low_t[113] tg_low_t[114] tg_low_t[115] tg_low_t[116] tg_low_t[117]
+ tg_low_t[118] tg_low_t[119] tg_low_t[120] tg_low_t[121] tg_low_t[122] tg_low_t[123] tg_low_t[124]
+ tg_low_t[125] tg_low_t[126] tg_low_t[127] tg_lo0 tg_lo1 tg_lo2 tg_lo3 tg_lo4 tg_lo5 tg_lo6 tg_lo7
+ tg_lob0 tg_lob1 tg_lob2 tg_lob3 tg_lob4 tg_lob5 tg_lob6 tg_lob7 tg_hi0 tg_hi1 tg_hi2 tg_hi3 tg_hi4
+ tg_hi5 tg_hi6 tg_hi7 tg_hi8 tg_hi9 tg_hi10 tg_hi11 tg_hi12 tg_hi13 tg_hi14 tg_hi15 tg_hib0 tg_hib1
+ tg_hib2 tg_hib3 tg_hib4 tg_hib5 tg_hib6 tg_hib7 tg_hib8 tg_hib9 tg_hib10 tg_hib11 tg_hib12
+ tg_hib13 tg_hib14 tg_hib15 tap_mux

* Signal converter at 1.15 V
rtg_high_e tg_highsrc tg_high_in 10meg
ctg_high_e tg_high_in 0 20p
itg_high_b tg_vdd tg_high_ib 0.5u
xtg_high_v2i tg_vdd 0 tg_high_ib tg_high_in tg_high_sense tg_high_top tg_highout v2i
xtg_high_str 0 tg_high_top tg_high_t[0] tg_high_t[1] tg_high_t[2] tg_high_t[3] tg_high_t[4]
+ tg_high_t[5] tg_high_t[6] tg_high_t[7] tg_high_t[8] tg_high_t[9] tg_high_t[10] tg_high_t[11]
+ tg_high_t[12] tg_high_t[13] tg_high_t[14] tg_high_t[15] tg_high_t[16] tg_high_t[17] tg_high_t[18]
+ tg_high_t[19] tg_high_t[20] tg_high_t[21] tg_high_t[22] tg_high_t[23] tg_high_t[24] tg_high_t[25]
+ tg_high_t[26] tg_high_t[27] tg_high_t[28] tg_high_t[29] tg_high_t[30] tg_high_t[31] tg_high_t[32]
+ tg_high_t[33] tg_high_t[34] tg_high_t[35] tg_high_t[36] tg_high_t[37] tg_high_t[38] tg_high_t[39]
+ tg_high_t[40] tg_high_t[41] tg_high_t[42] tg_high_t[43] tg_high_t[44] tg_high_t[45] tg_high_t[46]
+ tg_high_t[47] tg_high_t[48] tg_high_t[49] tg_high_t[50] tg_high_t[51] tg_high_t[52] tg_high_t[53]
+ tg_high_t[54] tg_high_t[55] tg_high_t[56] tg_high_t[57] tg_high_t[58] tg_high_t[59] tg_high_t[60]
+ tg_high_t[61] tg_high_t[62] tg_high_t[63] tg_high_t[64] tg_high_t[65] tg_high_t[66] tg_high_t[67]
+ tg_high_t[68] tg_high_t[69] tg_high_t[70] tg_high_t[71] tg_high_t[72] tg_high_t[73] tg_high_t[74]
+ tg_high_t[75] tg_high_t[76] tg_high_t[77] tg_high_t[78] tg_high_t[79] tg_high_t[80] tg_high_t[81]
+ tg_high_t[82] tg_high_t[83] tg_high_t[84] tg_high_t[85] tg_high_t[86] tg_high_t[87] tg_high_t[88]
+ tg_high_t[89] tg_high_t[90] tg_high_t[91] tg_high_t[92] tg_high_t[93] tg_high_t[94] tg_high_t[95]
+ tg_high_t[96] tg_high_t[97] tg_high_t[98] tg_high_t[99] tg_high_t[100] tg_high_t[101]
+ tg_high_t[102] tg_high_t[103] tg_high_t[104] tg_high_t[105] tg_high_t[106] tg_high_t[107]
+ tg_high_t[108] tg_high_t[109] tg_high_t[110] tg_high_t[111] tg_high_t[112] tg_high_t[113]
+ tg_high_t[114] tg_high_t[115] tg_high_t[116] tg_high_t[117] tg_high_t[118] tg_high_t[119]
+ tg_high_t[120] tg_high_t[121] tg_high_t[122] tg_high_t[123] tg_high_t[124] tg_high_t[125]
+ tg_high_t[126] tg_high_t[127] signal_string
xtg_high_mux tg_vdd 0 tg_high_sense tg_high_t[0] tg_high_t[1] tg_high_t[2] tg_high_t[3] tg_high_t[4]
+ tg_high_t[5] tg_high_t[6] tg_high_t[7] tg_high_t[8] tg_high_t[9] tg_high_t[10] tg_high_t[11]
+ tg_high_t[12] tg_high_t[13] tg_high_t[14] tg_high_t[15] tg_high_t[16] tg_high_t[17] tg_high_t[18]
+ tg_high_t[19] tg_high_t[20] tg_high_t[21] tg_high_t[22] tg_high_t[23] tg_high_t[24] tg_high_t[25]
+ tg_high_t[26] tg_high_t[27] tg_high_t[28] tg_high_t[29] tg_high_t[30] tg_high_t[31] tg_high_t[32]
+ tg_high_t[33] tg_high_t[34] tg_high_t[35] tg_high_t[36] tg_high_t[37] tg_high_t[38] tg_high_t[39]
+ tg_high_t[40] tg_high_t[41] tg_high_t[42] tg_high_t[43] tg_high_t[44] tg_high_t[45] tg_high_t[46]
+ tg_high_t[47] tg_high_t[48] tg_high_t[49] tg_high_t[50] tg_high_t[51] tg_high_t[52] tg_high_t[53]
+ tg_high_t[54] tg_high_t[55] tg_high_t[56] tg_high_t[57] tg_high_t[58] tg_high_t[59] tg_high_t[60]
+ tg_high_t[61] tg_high_t[62] tg_high_t[63] tg_high_t[64] tg_high_t[65] tg_high_t[66] tg_high_t[67]
+ tg_high_t[68] tg_high_t[69] tg_high_t[70] tg_high_t[71] tg_high_t[72] tg_high_t[73] tg_high_t[74]
+ tg_high_t[75] tg_high_t[76] tg_high_t[77] tg_high_t[78] tg_high_t[79] tg_high_t[80] tg_high_t[81]
+ tg_high_t[82] tg_high_t[83] tg_high_t[84] tg_high_t[85] tg_high_t[86] tg_high_t[87] tg_high_t[88]
+ tg_high_t[89] tg_high_t[90] tg_high_t[91] tg_high_t[92] tg_high_t[93] tg_high_t[94] tg_high_t[95]
+ tg_high_t[96] tg_high_t[97] tg_high_t[98] tg_high_t[99] tg_high_t[100] tg_high_t[101]
+ tg_high_t[102] tg_high_t[103] tg_high_t[104] tg_high_t[105] tg_high_t[106] tg_high_t[107]
+ tg_high_t[108] tg_high_t[109] tg_high_t[110] tg_high_t[111] tg_high_t[112] tg_high_t[113]
+ tg_high_t[114] tg_high_t[115] tg_high_t[116] tg_high_t[117] tg_high_t[118] tg_high_t[119]
+ tg_high_t[120] tg_high_t[121] tg_high_t[122] tg_high_t[123] tg_high_t[124] tg_high_t[125]
+ tg_high_t[126] tg_high_t[127] tg_lo0 tg_lo1 tg_lo2 tg_lo3 tg_lo4 tg_lo5 tg_lo6 tg_lo7 tg_lob0
+ tg_lob1 tg_lob2 tg_lob3 tg_lob4 tg_lob5 tg_lob6 tg_lob7 tg_hi0 tg_hi1 tg_hi2 tg_hi3 tg_hi4 tg_hi5
+ tg_hi6 tg_hi7 tg_hi8 tg_hi9 tg_hi10 tg_hi11 tg_hi12 tg_hi13 tg_hi14 tg_hi15 tg_hib0 tg_hib1
+ tg_hib2 tg_hib3 tg_hib4 tg_hib5 tg_hib6 tg_hib7 tg_hib8 tg_hib9 tg_hib10 tg_hib11 tg_hib12
+ tg_hib13 tg_hib14 tg_hib15 tap_mux

* Reference converter
rtg_ref_e tg_refsrc tg_ref_in 100
itg_ref_b tg_vdd tg_ref_ib 0.5u
xtg_ref_v2i tg_vdd 0 tg_ref_ib tg_ref_in tg_ref_top tg_ref_top tg_refout v2i
xtg_ref_str 0 tg_ref_top reference_string

.control

* Sweep every gain code from -64 to +63
* Tighten the tolerance far below the default, because a step is 0.06%. The higher
* iteration limit lets a code start from the last one instead of stepping gmin.
option reltol=1e-6 abstol=1e-15 itl2=400
dc vtg_code 0 127 1
option reltol=1e-3 abstol=1e-12 itl2=50

* Take each gain as the signal slope over the span times 1.2 V over the reference current
let tg_gain = 1.2*(i(vtg_highout) - i(vtg_lowout))/0.5/i(vtg_refout)
let tg_up = 100*(tg_gain[0]/tg_gain[64] - 1)
let tg_down = 100*(1 - tg_gain[127]/tg_gain[64])
let tg_step = 100*vecmax(abs(tg_gain[1,127]/tg_gain[0,126] - 1))
echo "gain_down_pct = $&tg_down"
echo "gain_up_pct = $&tg_up"
echo "gain_step_pct = $&tg_step"
.endc
