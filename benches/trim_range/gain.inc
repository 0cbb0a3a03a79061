* Gain trim range and step

* Supplies and inputs
vtg_dd tg_vdd 0 {vdd}
vtg_low tg_lowsrc 0 dc 0.65
vtg_high tg_highsrc 0 dc 1.15
vtg_ref tg_refsrc 0 dc 1.2
vtg_lowout tg_lowout 0 dc 0.9
vtg_highout tg_highout 0 dc 0.9
vtg_refout tg_refout 0 dc 0.9

* Step the tap index, which is the code plus 64, once every 20 us
vtg_code tg_code 0 pwl(0 0 20u 0 22u 1 40u 1 42u 2 60u 2 62u 3 80u 3 82u 4 100u 4
+ 102u 5 120u 5 122u 6 140u 6 142u 7 160u 7 162u 8 180u 8 182u 9 200u 9
+ 202u 10 220u 10 222u 11 240u 11 242u 12 260u 12 262u 13 280u 13 282u 14 300u 14
+ 302u 15 320u 15 322u 16 340u 16 342u 17 360u 17 362u 18 380u 18 382u 19 400u 19
+ 402u 20 420u 20 422u 21 440u 21 442u 22 460u 22 462u 23 480u 23 482u 24 500u 24
+ 502u 25 520u 25 522u 26 540u 26 542u 27 560u 27 562u 28 580u 28 582u 29 600u 29
+ 602u 30 620u 30 622u 31 640u 31 642u 32 660u 32 662u 33 680u 33 682u 34 700u 34
+ 702u 35 720u 35 722u 36 740u 36 742u 37 760u 37 762u 38 780u 38 782u 39 800u 39
+ 802u 40 820u 40 822u 41 840u 41 842u 42 860u 42 862u 43 880u 43 882u 44 900u 44
+ 902u 45 920u 45 922u 46 940u 46 942u 47 960u 47 962u 48 980u 48 982u 49 1000u 49
+ 1002u 50 1020u 50 1022u 51 1040u 51 1042u 52 1060u 52 1062u 53 1080u 53 1082u 54 1100u 54
+ 1102u 55 1120u 55 1122u 56 1140u 56 1142u 57 1160u 57 1162u 58 1180u 58 1182u 59 1200u 59
+ 1202u 60 1220u 60 1222u 61 1240u 61 1242u 62 1260u 62 1262u 63 1280u 63 1282u 64 1300u 64
+ 1302u 65 1320u 65 1322u 66 1340u 66 1342u 67 1360u 67 1362u 68 1380u 68 1382u 69 1400u 69
+ 1402u 70 1420u 70 1422u 71 1440u 71 1442u 72 1460u 72 1462u 73 1480u 73 1482u 74 1500u 74
+ 1502u 75 1520u 75 1522u 76 1540u 76 1542u 77 1560u 77 1562u 78 1580u 78 1582u 79 1600u 79
+ 1602u 80 1620u 80 1622u 81 1640u 81 1642u 82 1660u 82 1662u 83 1680u 83 1682u 84 1700u 84
+ 1702u 85 1720u 85 1722u 86 1740u 86 1742u 87 1760u 87 1762u 88 1780u 88 1782u 89 1800u 89
+ 1802u 90 1820u 90 1822u 91 1840u 91 1842u 92 1860u 92 1862u 93 1880u 93 1882u 94 1900u 94
+ 1902u 95 1920u 95 1922u 96 1940u 96 1942u 97 1960u 97 1962u 98 1980u 98 1982u 99 2000u 99
+ 2002u 100 2020u 100 2022u 101 2040u 101 2042u 102 2060u 102 2062u 103 2080u 103 2082u 104 2100u 104
+ 2102u 105 2120u 105 2122u 106 2140u 106 2142u 107 2160u 107 2162u 108 2180u 108 2182u 109 2200u 109
+ 2202u 110 2220u 110 2222u 111 2240u 111 2242u 112 2260u 112 2262u 113 2280u 113 2282u 114 2300u 114
+ 2302u 115 2320u 115 2322u 116 2340u 116 2342u 117 2360u 117 2362u 118 2380u 118 2382u 119 2400u 119
+ 2402u 120 2420u 120 2422u 121 2440u 121 2442u 122 2460u 122 2462u 123 2480u 123 2482u 124 2500u 124
+ 2502u 125 2520u 125 2522u 126 2540u 126 2542u 127)

* Decode the tap selects from the index
* Each select ramps linearly with the distance from its own codes, so that neighbouring
* codes hand over within the 2 us edge and the transient sees no jump.
btg_lo0 tg_lo0 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 0 - 8*floor((v(tg_code) - 0)/8 + 0.5)))
btg_lo1 tg_lo1 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 1 - 8*floor((v(tg_code) - 1)/8 + 0.5)))
btg_lo2 tg_lo2 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 2 - 8*floor((v(tg_code) - 2)/8 + 0.5)))
btg_lo3 tg_lo3 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 3 - 8*floor((v(tg_code) - 3)/8 + 0.5)))
btg_lo4 tg_lo4 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 4 - 8*floor((v(tg_code) - 4)/8 + 0.5)))
btg_lo5 tg_lo5 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 5 - 8*floor((v(tg_code) - 5)/8 + 0.5)))
btg_lo6 tg_lo6 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 6 - 8*floor((v(tg_code) - 6)/8 + 0.5)))
btg_lo7 tg_lo7 0 v = {vdd}*max(0, 1 - abs(v(tg_code) - 7 - 8*floor((v(tg_code) - 7)/8 + 0.5)))
btg_lob0 tg_lob0 0 v = {vdd} - v(tg_lo0)
btg_lob1 tg_lob1 0 v = {vdd} - v(tg_lo1)
btg_lob2 tg_lob2 0 v = {vdd} - v(tg_lo2)
btg_lob3 tg_lob3 0 v = {vdd} - v(tg_lo3)
btg_lob4 tg_lob4 0 v = {vdd} - v(tg_lo4)
btg_lob5 tg_lob5 0 v = {vdd} - v(tg_lo5)
btg_lob6 tg_lob6 0 v = {vdd} - v(tg_lo6)
btg_lob7 tg_lob7 0 v = {vdd} - v(tg_lo7)
btg_hi0 tg_hi0 0 v = {vdd}*max(0, 1 - max(0, max(0 - v(tg_code), v(tg_code) - 7)))
btg_hi1 tg_hi1 0 v = {vdd}*max(0, 1 - max(0, max(8 - v(tg_code), v(tg_code) - 15)))
btg_hi2 tg_hi2 0 v = {vdd}*max(0, 1 - max(0, max(16 - v(tg_code), v(tg_code) - 23)))
btg_hi3 tg_hi3 0 v = {vdd}*max(0, 1 - max(0, max(24 - v(tg_code), v(tg_code) - 31)))
btg_hi4 tg_hi4 0 v = {vdd}*max(0, 1 - max(0, max(32 - v(tg_code), v(tg_code) - 39)))
btg_hi5 tg_hi5 0 v = {vdd}*max(0, 1 - max(0, max(40 - v(tg_code), v(tg_code) - 47)))
btg_hi6 tg_hi6 0 v = {vdd}*max(0, 1 - max(0, max(48 - v(tg_code), v(tg_code) - 55)))
btg_hi7 tg_hi7 0 v = {vdd}*max(0, 1 - max(0, max(56 - v(tg_code), v(tg_code) - 63)))
btg_hi8 tg_hi8 0 v = {vdd}*max(0, 1 - max(0, max(64 - v(tg_code), v(tg_code) - 71)))
btg_hi9 tg_hi9 0 v = {vdd}*max(0, 1 - max(0, max(72 - v(tg_code), v(tg_code) - 79)))
btg_hi10 tg_hi10 0 v = {vdd}*max(0, 1 - max(0, max(80 - v(tg_code), v(tg_code) - 87)))
btg_hi11 tg_hi11 0 v = {vdd}*max(0, 1 - max(0, max(88 - v(tg_code), v(tg_code) - 95)))
btg_hi12 tg_hi12 0 v = {vdd}*max(0, 1 - max(0, max(96 - v(tg_code), v(tg_code) - 103)))
btg_hi13 tg_hi13 0 v = {vdd}*max(0, 1 - max(0, max(104 - v(tg_code), v(tg_code) - 111)))
btg_hi14 tg_hi14 0 v = {vdd}*max(0, 1 - max(0, max(112 - v(tg_code), v(tg_code) - 119)))
btg_hi15 tg_hi15 0 v = {vdd}*max(0, 1 - max(0, max(120 - v(tg_code), v(tg_code) - 127)))
btg_hib0 tg_hib0 0 v = {vdd} - v(tg_hi0)
btg_hib1 tg_hib1 0 v = {vdd} - v(tg_hi1)
btg_hib2 tg_hib2 0 v = {vdd} - v(tg_hi2)
btg_hib3 tg_hib3 0 v = {vdd} - v(tg_hi3)
btg_hib4 tg_hib4 0 v = {vdd} - v(tg_hi4)
btg_hib5 tg_hib5 0 v = {vdd} - v(tg_hi5)
btg_hib6 tg_hib6 0 v = {vdd} - v(tg_hi6)
btg_hib7 tg_hib7 0 v = {vdd} - v(tg_hi7)
btg_hib8 tg_hib8 0 v = {vdd} - v(tg_hi8)
btg_hib9 tg_hib9 0 v = {vdd} - v(tg_hi9)
btg_hib10 tg_hib10 0 v = {vdd} - v(tg_hi10)
btg_hib11 tg_hib11 0 v = {vdd} - v(tg_hi11)
btg_hib12 tg_hib12 0 v = {vdd} - v(tg_hi12)
btg_hib13 tg_hib13 0 v = {vdd} - v(tg_hi13)
btg_hib14 tg_hib14 0 v = {vdd} - v(tg_hi14)
btg_hib15 tg_hib15 0 v = {vdd} - v(tg_hi15)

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

* Step through every gain code from -64 to +63 in one transient
* Use a transient, because under the HSPICE compatibility mode a DC sweep solves every point
* from scratch with gmin stepping, some ten minutes for 128 codes. Each code settles for 18 us,
* six time constants of the converter loop, and its gain then lies within 3e-6 of the DC value.
* Tighten the tolerances far below the default, because a step is 0.06%.
option reltol=1e-6 abstol=1e-15 itl4=50
tran 20u 2560u
option reltol=1e-3 abstol=1e-12 itl4=10

* Read the currents at the end of each code's period
linearize i(vtg_highout) i(vtg_lowout) i(vtg_refout)
let tg_high = i(vtg_highout)[1,128]
let tg_low = i(vtg_lowout)[1,128]
let tg_ref = i(vtg_refout)[1,128]

* Take each gain as the signal slope over the span times 1.2 V over the reference current
let tg_gain = 1.2*(tg_high - tg_low)/0.5/tg_ref
let tg_up = 100*(tg_gain[0]/tg_gain[64] - 1)
let tg_down = 100*(1 - tg_gain[127]/tg_gain[64])
let tg_step = 100*vecmax(abs(tg_gain[1,127]/tg_gain[0,126] - 1))
echo "gain_down_pct = $&tg_down"
echo "gain_up_pct = $&tg_up"
echo "gain_step_pct = $&tg_step"
.endc
