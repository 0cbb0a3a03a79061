* Code staircase

* Step the index, the code plus 64, once every 20 us, then return it to 64 for the steering check
vindex index 0 pwl(0 0 20u 0 22u 1 40u 1 42u 2 60u 2 62u 3 80u 3 82u 4 100u 4 102u 5 120u 5 122u 6
+ 140u 6 142u 7 160u 7 162u 8 180u 8 182u 9 200u 9 202u 10 220u 10 222u 11 240u 11 242u 12 260u 12
+ 262u 13 280u 13 282u 14 300u 14 302u 15 320u 15 322u 16 340u 16 342u 17 360u 17 362u 18 380u 18
+ 382u 19 400u 19 402u 20 420u 20 422u 21 440u 21 442u 22 460u 22 462u 23 480u 23 482u 24 500u 24
+ 502u 25 520u 25 522u 26 540u 26 542u 27 560u 27 562u 28 580u 28 582u 29 600u 29 602u 30 620u 30
+ 622u 31 640u 31 642u 32 660u 32 662u 33 680u 33 682u 34 700u 34 702u 35 720u 35 722u 36 740u 36
+ 742u 37 760u 37 762u 38 780u 38 782u 39 800u 39 802u 40 820u 40 822u 41 840u 41 842u 42 860u 42
+ 862u 43 880u 43 882u 44 900u 44 902u 45 920u 45 922u 46 940u 46 942u 47 960u 47 962u 48 980u 48
+ 982u 49 1000u 49 1002u 50 1020u 50 1022u 51 1040u 51 1042u 52 1060u 52 1062u 53 1080u 53 1082u 54
+ 1100u 54 1102u 55 1120u 55 1122u 56 1140u 56 1142u 57 1160u 57 1162u 58 1180u 58 1182u 59 1200u 59
+ 1202u 60 1220u 60 1222u 61 1240u 61 1242u 62 1260u 62 1262u 63 1280u 63 1282u 64 1300u 64 1302u 65
+ 1320u 65 1322u 66 1340u 66 1342u 67 1360u 67 1362u 68 1380u 68 1382u 69 1400u 69 1402u 70 1420u 70
+ 1422u 71 1440u 71 1442u 72 1460u 72 1462u 73 1480u 73 1482u 74 1500u 74 1502u 75 1520u 75 1522u 76
+ 1540u 76 1542u 77 1560u 77 1562u 78 1580u 78 1582u 79 1600u 79 1602u 80 1620u 80 1622u 81 1640u 81
+ 1642u 82 1660u 82 1662u 83 1680u 83 1682u 84 1700u 84 1702u 85 1720u 85 1722u 86 1740u 86 1742u 87
+ 1760u 87 1762u 88 1780u 88 1782u 89 1800u 89 1802u 90 1820u 90 1822u 91 1840u 91 1842u 92 1860u 92
+ 1862u 93 1880u 93 1882u 94 1900u 94 1902u 95 1920u 95 1922u 96 1940u 96 1942u 97 1960u 97 1962u 98
+ 1980u 98 1982u 99 2000u 99 2002u 100 2020u 100 2022u 101 2040u 101 2042u 102 2060u 102 2062u 103
+ 2080u 103 2082u 104 2100u 104 2102u 105 2120u 105 2122u 106 2140u 106 2142u 107 2160u 107
+ 2162u 108 2180u 108 2182u 109 2200u 109 2202u 110 2220u 110 2222u 111 2240u 111 2242u 112
+ 2260u 112 2262u 113 2280u 113 2282u 114 2300u 114 2302u 115 2320u 115 2322u 116 2340u 116
+ 2342u 117 2360u 117 2362u 118 2380u 118 2382u 119 2400u 119 2402u 120 2420u 120 2422u 121
+ 2440u 121 2442u 122 2460u 122 2462u 123 2480u 123 2482u 124 2500u 124 2502u 125 2520u 125
+ 2522u 126 2540u 126 2542u 127 2560u 127 2562u 64)

* Switch the decision of the high converter's DAC from 0 to 1 at 2580 us, with 5 ns edges through 1 kohm
vdecision decision_source 0 pwl(0 0 2580u 0 2580.005u {vdd})
rdecision decision_source d_high 1k
vdecision_b decision_b_source 0 pwl(0 {vdd} 2580u {vdd} 2580.005u 0)
rdecision_b decision_b_source d_b_high 1k
