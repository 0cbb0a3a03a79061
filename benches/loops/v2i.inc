* Converter loop gain
* The loop is opened at the sense input by a series probe voltage and a shunt
* probe current, driven in turn, and the two runs are combined after Tian's
* method, so the loads on both sides of the break stay in place.

* Supplies and inputs
vlv_dd lv_vdd 0 {vdd}
vlv_in lv_src 0 dc 0.9
vlv_ref lv_refsrc 0 dc 1.2
vlv_cm lv_cm 0 dc 0.9

* Signal converter at gain code -64
rlv_e_m64 lv_src lv_in_m64 10meg
clv_e_m64 lv_in_m64 0 20p
ilv_b_m64 lv_vdd lv_ib_m64 0.5u
xlv_c_m64 lv_vdd 0 lv_ib_m64 lv_in_m64 lv_y_m64 lv_top_m64 lv_cm v2i
xlv_s_m64 0 lv_top_m64 lv_t_m64[0] lv_t_m64[1] lv_t_m64[2] lv_t_m64[3] lv_t_m64[4] lv_t_m64[5] lv_t_m64[6] lv_t_m64[7] lv_t_m64[8] lv_t_m64[9] lv_t_m64[10] lv_t_m64[11] lv_t_m64[12] lv_t_m64[13] lv_t_m64[14] lv_t_m64[15] lv_t_m64[16] lv_t_m64[17] lv_t_m64[18] lv_t_m64[19] lv_t_m64[20] lv_t_m64[21] lv_t_m64[22] lv_t_m64[23] lv_t_m64[24] lv_t_m64[25] lv_t_m64[26] lv_t_m64[27] lv_t_m64[28] lv_t_m64[29] lv_t_m64[30] lv_t_m64[31] lv_t_m64[32] lv_t_m64[33] lv_t_m64[34] lv_t_m64[35] lv_t_m64[36] lv_t_m64[37] lv_t_m64[38] lv_t_m64[39] lv_t_m64[40] lv_t_m64[41] lv_t_m64[42] lv_t_m64[43] lv_t_m64[44] lv_t_m64[45] lv_t_m64[46] lv_t_m64[47] lv_t_m64[48] lv_t_m64[49] lv_t_m64[50] lv_t_m64[51] lv_t_m64[52] lv_t_m64[53] lv_t_m64[54] lv_t_m64[55] lv_t_m64[56] lv_t_m64[57] lv_t_m64[58] lv_t_m64[59] lv_t_m64[60] lv_t_m64[61] lv_t_m64[62] lv_t_m64[63] lv_t_m64[64] lv_t_m64[65] lv_t_m64[66] lv_t_m64[67] lv_t_m64[68] lv_t_m64[69] lv_t_m64[70] lv_t_m64[71] lv_t_m64[72] lv_t_m64[73] lv_t_m64[74] lv_t_m64[75] lv_t_m64[76] lv_t_m64[77] lv_t_m64[78] lv_t_m64[79] lv_t_m64[80] lv_t_m64[81] lv_t_m64[82] lv_t_m64[83] lv_t_m64[84] lv_t_m64[85] lv_t_m64[86] lv_t_m64[87] lv_t_m64[88] lv_t_m64[89] lv_t_m64[90] lv_t_m64[91] lv_t_m64[92] lv_t_m64[93] lv_t_m64[94] lv_t_m64[95] lv_t_m64[96] lv_t_m64[97] lv_t_m64[98] lv_t_m64[99] lv_t_m64[100] lv_t_m64[101] lv_t_m64[102] lv_t_m64[103] lv_t_m64[104] lv_t_m64[105] lv_t_m64[106] lv_t_m64[107] lv_t_m64[108] lv_t_m64[109] lv_t_m64[110] lv_t_m64[111] lv_t_m64[112] lv_t_m64[113] lv_t_m64[114] lv_t_m64[115] lv_t_m64[116] lv_t_m64[117] lv_t_m64[118] lv_t_m64[119] lv_t_m64[120] lv_t_m64[121] lv_t_m64[122] lv_t_m64[123] lv_t_m64[124] lv_t_m64[125] lv_t_m64[126] lv_t_m64[127] signal_string
xlv_m_m64 lv_vdd 0 lv_x_m64 lv_t_m64[0] lv_t_m64[1] lv_t_m64[2] lv_t_m64[3] lv_t_m64[4] lv_t_m64[5] lv_t_m64[6] lv_t_m64[7] lv_t_m64[8] lv_t_m64[9] lv_t_m64[10] lv_t_m64[11] lv_t_m64[12] lv_t_m64[13] lv_t_m64[14] lv_t_m64[15] lv_t_m64[16] lv_t_m64[17] lv_t_m64[18] lv_t_m64[19] lv_t_m64[20] lv_t_m64[21] lv_t_m64[22] lv_t_m64[23] lv_t_m64[24] lv_t_m64[25] lv_t_m64[26] lv_t_m64[27] lv_t_m64[28] lv_t_m64[29] lv_t_m64[30] lv_t_m64[31] lv_t_m64[32] lv_t_m64[33] lv_t_m64[34] lv_t_m64[35] lv_t_m64[36] lv_t_m64[37] lv_t_m64[38] lv_t_m64[39] lv_t_m64[40] lv_t_m64[41] lv_t_m64[42] lv_t_m64[43] lv_t_m64[44] lv_t_m64[45] lv_t_m64[46] lv_t_m64[47] lv_t_m64[48] lv_t_m64[49] lv_t_m64[50] lv_t_m64[51] lv_t_m64[52] lv_t_m64[53] lv_t_m64[54] lv_t_m64[55] lv_t_m64[56] lv_t_m64[57] lv_t_m64[58] lv_t_m64[59] lv_t_m64[60] lv_t_m64[61] lv_t_m64[62] lv_t_m64[63] lv_t_m64[64] lv_t_m64[65] lv_t_m64[66] lv_t_m64[67] lv_t_m64[68] lv_t_m64[69] lv_t_m64[70] lv_t_m64[71] lv_t_m64[72] lv_t_m64[73] lv_t_m64[74] lv_t_m64[75] lv_t_m64[76] lv_t_m64[77] lv_t_m64[78] lv_t_m64[79] lv_t_m64[80] lv_t_m64[81] lv_t_m64[82] lv_t_m64[83] lv_t_m64[84] lv_t_m64[85] lv_t_m64[86] lv_t_m64[87] lv_t_m64[88] lv_t_m64[89] lv_t_m64[90] lv_t_m64[91] lv_t_m64[92] lv_t_m64[93] lv_t_m64[94] lv_t_m64[95] lv_t_m64[96] lv_t_m64[97] lv_t_m64[98] lv_t_m64[99] lv_t_m64[100] lv_t_m64[101] lv_t_m64[102] lv_t_m64[103] lv_t_m64[104] lv_t_m64[105] lv_t_m64[106] lv_t_m64[107] lv_t_m64[108] lv_t_m64[109] lv_t_m64[110] lv_t_m64[111] lv_t_m64[112] lv_t_m64[113] lv_t_m64[114] lv_t_m64[115] lv_t_m64[116] lv_t_m64[117] lv_t_m64[118] lv_t_m64[119] lv_t_m64[120] lv_t_m64[121] lv_t_m64[122] lv_t_m64[123] lv_t_m64[124] lv_t_m64[125] lv_t_m64[126] lv_t_m64[127] lv_vdd 0 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd tap_mux
vlv_p_m64 lv_x_m64 lv_y_m64 dc 0 ac 1
ilv_p_m64 0 lv_x_m64 dc 0 ac 0

* Signal converter at gain code 0
rlv_e_z0 lv_src lv_in_z0 10meg
clv_e_z0 lv_in_z0 0 20p
ilv_b_z0 lv_vdd lv_ib_z0 0.5u
xlv_c_z0 lv_vdd 0 lv_ib_z0 lv_in_z0 lv_y_z0 lv_top_z0 lv_cm v2i
xlv_s_z0 0 lv_top_z0 lv_t_z0[0] lv_t_z0[1] lv_t_z0[2] lv_t_z0[3] lv_t_z0[4] lv_t_z0[5] lv_t_z0[6] lv_t_z0[7] lv_t_z0[8] lv_t_z0[9] lv_t_z0[10] lv_t_z0[11] lv_t_z0[12] lv_t_z0[13] lv_t_z0[14] lv_t_z0[15] lv_t_z0[16] lv_t_z0[17] lv_t_z0[18] lv_t_z0[19] lv_t_z0[20] lv_t_z0[21] lv_t_z0[22] lv_t_z0[23] lv_t_z0[24] lv_t_z0[25] lv_t_z0[26] lv_t_z0[27] lv_t_z0[28] lv_t_z0[29] lv_t_z0[30] lv_t_z0[31] lv_t_z0[32] lv_t_z0[33] lv_t_z0[34] lv_t_z0[35] lv_t_z0[36] lv_t_z0[37] lv_t_z0[38] lv_t_z0[39] lv_t_z0[40] lv_t_z0[41] lv_t_z0[42] lv_t_z0[43] lv_t_z0[44] lv_t_z0[45] lv_t_z0[46] lv_t_z0[47] lv_t_z0[48] lv_t_z0[49] lv_t_z0[50] lv_t_z0[51] lv_t_z0[52] lv_t_z0[53] lv_t_z0[54] lv_t_z0[55] lv_t_z0[56] lv_t_z0[57] lv_t_z0[58] lv_t_z0[59] lv_t_z0[60] lv_t_z0[61] lv_t_z0[62] lv_t_z0[63] lv_t_z0[64] lv_t_z0[65] lv_t_z0[66] lv_t_z0[67] lv_t_z0[68] lv_t_z0[69] lv_t_z0[70] lv_t_z0[71] lv_t_z0[72] lv_t_z0[73] lv_t_z0[74] lv_t_z0[75] lv_t_z0[76] lv_t_z0[77] lv_t_z0[78] lv_t_z0[79] lv_t_z0[80] lv_t_z0[81] lv_t_z0[82] lv_t_z0[83] lv_t_z0[84] lv_t_z0[85] lv_t_z0[86] lv_t_z0[87] lv_t_z0[88] lv_t_z0[89] lv_t_z0[90] lv_t_z0[91] lv_t_z0[92] lv_t_z0[93] lv_t_z0[94] lv_t_z0[95] lv_t_z0[96] lv_t_z0[97] lv_t_z0[98] lv_t_z0[99] lv_t_z0[100] lv_t_z0[101] lv_t_z0[102] lv_t_z0[103] lv_t_z0[104] lv_t_z0[105] lv_t_z0[106] lv_t_z0[107] lv_t_z0[108] lv_t_z0[109] lv_t_z0[110] lv_t_z0[111] lv_t_z0[112] lv_t_z0[113] lv_t_z0[114] lv_t_z0[115] lv_t_z0[116] lv_t_z0[117] lv_t_z0[118] lv_t_z0[119] lv_t_z0[120] lv_t_z0[121] lv_t_z0[122] lv_t_z0[123] lv_t_z0[124] lv_t_z0[125] lv_t_z0[126] lv_t_z0[127] signal_string
xlv_m_z0 lv_vdd 0 lv_x_z0 lv_t_z0[0] lv_t_z0[1] lv_t_z0[2] lv_t_z0[3] lv_t_z0[4] lv_t_z0[5] lv_t_z0[6] lv_t_z0[7] lv_t_z0[8] lv_t_z0[9] lv_t_z0[10] lv_t_z0[11] lv_t_z0[12] lv_t_z0[13] lv_t_z0[14] lv_t_z0[15] lv_t_z0[16] lv_t_z0[17] lv_t_z0[18] lv_t_z0[19] lv_t_z0[20] lv_t_z0[21] lv_t_z0[22] lv_t_z0[23] lv_t_z0[24] lv_t_z0[25] lv_t_z0[26] lv_t_z0[27] lv_t_z0[28] lv_t_z0[29] lv_t_z0[30] lv_t_z0[31] lv_t_z0[32] lv_t_z0[33] lv_t_z0[34] lv_t_z0[35] lv_t_z0[36] lv_t_z0[37] lv_t_z0[38] lv_t_z0[39] lv_t_z0[40] lv_t_z0[41] lv_t_z0[42] lv_t_z0[43] lv_t_z0[44] lv_t_z0[45] lv_t_z0[46] lv_t_z0[47] lv_t_z0[48] lv_t_z0[49] lv_t_z0[50] lv_t_z0[51] lv_t_z0[52] lv_t_z0[53] lv_t_z0[54] lv_t_z0[55] lv_t_z0[56] lv_t_z0[57] lv_t_z0[58] lv_t_z0[59] lv_t_z0[60] lv_t_z0[61] lv_t_z0[62] lv_t_z0[63] lv_t_z0[64] lv_t_z0[65] lv_t_z0[66] lv_t_z0[67] lv_t_z0[68] lv_t_z0[69] lv_t_z0[70] lv_t_z0[71] lv_t_z0[72] lv_t_z0[73] lv_t_z0[74] lv_t_z0[75] lv_t_z0[76] lv_t_z0[77] lv_t_z0[78] lv_t_z0[79] lv_t_z0[80] lv_t_z0[81] lv_t_z0[82] lv_t_z0[83] lv_t_z0[84] lv_t_z0[85] lv_t_z0[86] lv_t_z0[87] lv_t_z0[88] lv_t_z0[89] lv_t_z0[90] lv_t_z0[91] lv_t_z0[92] lv_t_z0[93] lv_t_z0[94] lv_t_z0[95] lv_t_z0[96] lv_t_z0[97] lv_t_z0[98] lv_t_z0[99] lv_t_z0[100] lv_t_z0[101] lv_t_z0[102] lv_t_z0[103] lv_t_z0[104] lv_t_z0[105] lv_t_z0[106] lv_t_z0[107] lv_t_z0[108] lv_t_z0[109] lv_t_z0[110] lv_t_z0[111] lv_t_z0[112] lv_t_z0[113] lv_t_z0[114] lv_t_z0[115] lv_t_z0[116] lv_t_z0[117] lv_t_z0[118] lv_t_z0[119] lv_t_z0[120] lv_t_z0[121] lv_t_z0[122] lv_t_z0[123] lv_t_z0[124] lv_t_z0[125] lv_t_z0[126] lv_t_z0[127] lv_vdd 0 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd 0 0 0 0 0 0 0 0 lv_vdd 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd tap_mux
vlv_p_z0 lv_x_z0 lv_y_z0 dc 0 ac 1
ilv_p_z0 0 lv_x_z0 dc 0 ac 0

* Signal converter at gain code 63
rlv_e_p63 lv_src lv_in_p63 10meg
clv_e_p63 lv_in_p63 0 20p
ilv_b_p63 lv_vdd lv_ib_p63 0.5u
xlv_c_p63 lv_vdd 0 lv_ib_p63 lv_in_p63 lv_y_p63 lv_top_p63 lv_cm v2i
xlv_s_p63 0 lv_top_p63 lv_t_p63[0] lv_t_p63[1] lv_t_p63[2] lv_t_p63[3] lv_t_p63[4] lv_t_p63[5] lv_t_p63[6] lv_t_p63[7] lv_t_p63[8] lv_t_p63[9] lv_t_p63[10] lv_t_p63[11] lv_t_p63[12] lv_t_p63[13] lv_t_p63[14] lv_t_p63[15] lv_t_p63[16] lv_t_p63[17] lv_t_p63[18] lv_t_p63[19] lv_t_p63[20] lv_t_p63[21] lv_t_p63[22] lv_t_p63[23] lv_t_p63[24] lv_t_p63[25] lv_t_p63[26] lv_t_p63[27] lv_t_p63[28] lv_t_p63[29] lv_t_p63[30] lv_t_p63[31] lv_t_p63[32] lv_t_p63[33] lv_t_p63[34] lv_t_p63[35] lv_t_p63[36] lv_t_p63[37] lv_t_p63[38] lv_t_p63[39] lv_t_p63[40] lv_t_p63[41] lv_t_p63[42] lv_t_p63[43] lv_t_p63[44] lv_t_p63[45] lv_t_p63[46] lv_t_p63[47] lv_t_p63[48] lv_t_p63[49] lv_t_p63[50] lv_t_p63[51] lv_t_p63[52] lv_t_p63[53] lv_t_p63[54] lv_t_p63[55] lv_t_p63[56] lv_t_p63[57] lv_t_p63[58] lv_t_p63[59] lv_t_p63[60] lv_t_p63[61] lv_t_p63[62] lv_t_p63[63] lv_t_p63[64] lv_t_p63[65] lv_t_p63[66] lv_t_p63[67] lv_t_p63[68] lv_t_p63[69] lv_t_p63[70] lv_t_p63[71] lv_t_p63[72] lv_t_p63[73] lv_t_p63[74] lv_t_p63[75] lv_t_p63[76] lv_t_p63[77] lv_t_p63[78] lv_t_p63[79] lv_t_p63[80] lv_t_p63[81] lv_t_p63[82] lv_t_p63[83] lv_t_p63[84] lv_t_p63[85] lv_t_p63[86] lv_t_p63[87] lv_t_p63[88] lv_t_p63[89] lv_t_p63[90] lv_t_p63[91] lv_t_p63[92] lv_t_p63[93] lv_t_p63[94] lv_t_p63[95] lv_t_p63[96] lv_t_p63[97] lv_t_p63[98] lv_t_p63[99] lv_t_p63[100] lv_t_p63[101] lv_t_p63[102] lv_t_p63[103] lv_t_p63[104] lv_t_p63[105] lv_t_p63[106] lv_t_p63[107] lv_t_p63[108] lv_t_p63[109] lv_t_p63[110] lv_t_p63[111] lv_t_p63[112] lv_t_p63[113] lv_t_p63[114] lv_t_p63[115] lv_t_p63[116] lv_t_p63[117] lv_t_p63[118] lv_t_p63[119] lv_t_p63[120] lv_t_p63[121] lv_t_p63[122] lv_t_p63[123] lv_t_p63[124] lv_t_p63[125] lv_t_p63[126] lv_t_p63[127] signal_string
xlv_m_p63 lv_vdd 0 lv_x_p63 lv_t_p63[0] lv_t_p63[1] lv_t_p63[2] lv_t_p63[3] lv_t_p63[4] lv_t_p63[5] lv_t_p63[6] lv_t_p63[7] lv_t_p63[8] lv_t_p63[9] lv_t_p63[10] lv_t_p63[11] lv_t_p63[12] lv_t_p63[13] lv_t_p63[14] lv_t_p63[15] lv_t_p63[16] lv_t_p63[17] lv_t_p63[18] lv_t_p63[19] lv_t_p63[20] lv_t_p63[21] lv_t_p63[22] lv_t_p63[23] lv_t_p63[24] lv_t_p63[25] lv_t_p63[26] lv_t_p63[27] lv_t_p63[28] lv_t_p63[29] lv_t_p63[30] lv_t_p63[31] lv_t_p63[32] lv_t_p63[33] lv_t_p63[34] lv_t_p63[35] lv_t_p63[36] lv_t_p63[37] lv_t_p63[38] lv_t_p63[39] lv_t_p63[40] lv_t_p63[41] lv_t_p63[42] lv_t_p63[43] lv_t_p63[44] lv_t_p63[45] lv_t_p63[46] lv_t_p63[47] lv_t_p63[48] lv_t_p63[49] lv_t_p63[50] lv_t_p63[51] lv_t_p63[52] lv_t_p63[53] lv_t_p63[54] lv_t_p63[55] lv_t_p63[56] lv_t_p63[57] lv_t_p63[58] lv_t_p63[59] lv_t_p63[60] lv_t_p63[61] lv_t_p63[62] lv_t_p63[63] lv_t_p63[64] lv_t_p63[65] lv_t_p63[66] lv_t_p63[67] lv_t_p63[68] lv_t_p63[69] lv_t_p63[70] lv_t_p63[71] lv_t_p63[72] lv_t_p63[73] lv_t_p63[74] lv_t_p63[75] lv_t_p63[76] lv_t_p63[77] lv_t_p63[78] lv_t_p63[79] lv_t_p63[80] lv_t_p63[81] lv_t_p63[82] lv_t_p63[83] lv_t_p63[84] lv_t_p63[85] lv_t_p63[86] lv_t_p63[87] lv_t_p63[88] lv_t_p63[89] lv_t_p63[90] lv_t_p63[91] lv_t_p63[92] lv_t_p63[93] lv_t_p63[94] lv_t_p63[95] lv_t_p63[96] lv_t_p63[97] lv_t_p63[98] lv_t_p63[99] lv_t_p63[100] lv_t_p63[101] lv_t_p63[102] lv_t_p63[103] lv_t_p63[104] lv_t_p63[105] lv_t_p63[106] lv_t_p63[107] lv_t_p63[108] lv_t_p63[109] lv_t_p63[110] lv_t_p63[111] lv_t_p63[112] lv_t_p63[113] lv_t_p63[114] lv_t_p63[115] lv_t_p63[116] lv_t_p63[117] lv_t_p63[118] lv_t_p63[119] lv_t_p63[120] lv_t_p63[121] lv_t_p63[122] lv_t_p63[123] lv_t_p63[124] lv_t_p63[125] lv_t_p63[126] lv_t_p63[127] 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd lv_vdd 0 tap_mux
vlv_p_p63 lv_x_p63 lv_y_p63 dc 0 ac 1
ilv_p_p63 0 lv_x_p63 dc 0 ac 0

* Reference converter, sense tied to the string top
rlv_e_ref lv_refsrc lv_in_ref 100
ilv_b_ref lv_vdd lv_ib_ref 0.5u
xlv_c_ref lv_vdd 0 lv_ib_ref lv_in_ref lv_y_ref lv_x_ref lv_cm v2i
xlv_s_ref 0 lv_x_ref reference_string
vlv_p_ref lv_x_ref lv_y_ref dc 0 ac 1
ilv_p_ref 0 lv_x_ref dc 0 ac 0

.control
set lv_worst = 360

* Sweep the electrode voltage
foreach lv_vin 0.65 0.9 1.15
  alter vlv_in dc=$lv_vin

  * Drive the probe voltage, then the probe current
  ac dec 10 100 10meg
  set lv_first = $curplot
  foreach lv_name m64 z0 p63 ref
    let lv_vx_$lv_name = v(lv_x_$lv_name)
    let lv_ix_$lv_name = i(vlv_p_$lv_name)
    alter vlv_p_$lv_name acmag=0
    alter ilv_p_$lv_name acmag=1
  end
  ac dec 10 100 10meg
  foreach lv_name m64 z0 p63 ref
    alter vlv_p_$lv_name acmag=1
    alter ilv_p_$lv_name acmag=0
  end

  * Find the loop gain, crossover and phase margin of each converter
  foreach lv_name m64 z0 p63 ref
    let lv_a = {$lv_first}.lv_vx_$lv_name
    let lv_b = {$lv_first}.lv_ix_$lv_name
    let lv_c = v(lv_x_$lv_name)
    let lv_d = i(vlv_p_$lv_name)
    let lv_t = -1/(1-1/(2*(lv_b*lv_c-lv_a*lv_d)+lv_a+lv_d))
    let lv_mag = mag(lv_t)
    let lv_phase = 180/pi*cph(lv_t)
    let lv_n = floor(mean(lv_mag gt 1)*length(lv_mag) + 0.5)
    let lv_last = length(lv_mag) - 1
    let lv_pm = 0
    let lv_fc = 0

    * Count a margin only where the gain starts high and falls through one
    if lv_mag[0] > 10 & lv_mag[lv_last] < 1 & lv_n > 0
      let lv_k = lv_n - 1
      let lv_x = ln(lv_mag[lv_k])/(ln(lv_mag[lv_k]) - ln(lv_mag[lv_n]))
      let lv_f = real(frequency)
      let lv_fc = exp(ln(lv_f[lv_k]) + lv_x*(ln(lv_f[lv_n]) - ln(lv_f[lv_k])))
      let lv_pm = 180 + lv_phase[lv_k] + lv_x*(lv_phase[lv_n] - lv_phase[lv_k])
    end
    let lv_dc = lv_mag[0]
    echo converter $lv_name vin $lv_vin gain at 100 Hz $&lv_dc crossover $&lv_fc Hz margin $&lv_pm deg
    if lv_pm < $lv_worst
      set lv_worst = "$&lv_pm"
    end
  end
end

echo "pm_v2i_deg = $lv_worst"
.endc
