v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Signal string} -400 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=t[0]}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=t[1]}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=t[2]}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=t[3]}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=t[4]}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=t[5]}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=t[6]}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=t[7]}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=t[8]}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=t[9]}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=t[10]}
C {devices/iopin.sym} -400 260 0 0 {name=p14 lab=t[11]}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=t[12]}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=t[13]}
C {devices/iopin.sym} -400 320 0 0 {name=p17 lab=t[14]}
C {devices/iopin.sym} -400 340 0 0 {name=p18 lab=t[15]}
C {devices/iopin.sym} -400 360 0 0 {name=p19 lab=t[16]}
C {devices/iopin.sym} -400 380 0 0 {name=p20 lab=t[17]}
C {devices/iopin.sym} -400 400 0 0 {name=p21 lab=t[18]}
C {devices/iopin.sym} -400 420 0 0 {name=p22 lab=t[19]}
C {devices/iopin.sym} -400 440 0 0 {name=p23 lab=t[20]}
C {devices/iopin.sym} -400 460 0 0 {name=p24 lab=t[21]}
C {devices/iopin.sym} -400 480 0 0 {name=p25 lab=t[22]}
C {devices/iopin.sym} -400 500 0 0 {name=p26 lab=t[23]}
C {devices/iopin.sym} -400 520 0 0 {name=p27 lab=t[24]}
C {devices/iopin.sym} -400 540 0 0 {name=p28 lab=t[25]}
C {devices/iopin.sym} -400 560 0 0 {name=p29 lab=t[26]}
C {devices/iopin.sym} -400 580 0 0 {name=p30 lab=t[27]}
C {devices/iopin.sym} -400 600 0 0 {name=p31 lab=t[28]}
C {devices/iopin.sym} -400 620 0 0 {name=p32 lab=t[29]}
C {devices/iopin.sym} -400 640 0 0 {name=p33 lab=t[30]}
C {devices/iopin.sym} -400 660 0 0 {name=p34 lab=t[31]}
C {devices/iopin.sym} -400 680 0 0 {name=p35 lab=t[32]}
C {devices/iopin.sym} -400 700 0 0 {name=p36 lab=t[33]}
C {devices/iopin.sym} -400 720 0 0 {name=p37 lab=t[34]}
C {devices/iopin.sym} -400 740 0 0 {name=p38 lab=t[35]}
C {devices/iopin.sym} -400 760 0 0 {name=p39 lab=t[36]}
C {devices/iopin.sym} -400 780 0 0 {name=p40 lab=t[37]}
C {devices/iopin.sym} -400 800 0 0 {name=p41 lab=t[38]}
C {devices/iopin.sym} -400 820 0 0 {name=p42 lab=t[39]}
C {devices/iopin.sym} -400 840 0 0 {name=p43 lab=t[40]}
C {devices/iopin.sym} -400 860 0 0 {name=p44 lab=t[41]}
C {devices/iopin.sym} -400 880 0 0 {name=p45 lab=t[42]}
C {devices/iopin.sym} -400 900 0 0 {name=p46 lab=t[43]}
C {devices/iopin.sym} -400 920 0 0 {name=p47 lab=t[44]}
C {devices/iopin.sym} -400 940 0 0 {name=p48 lab=t[45]}
C {devices/iopin.sym} -400 960 0 0 {name=p49 lab=t[46]}
C {devices/iopin.sym} -400 980 0 0 {name=p50 lab=t[47]}
C {devices/iopin.sym} -400 1000 0 0 {name=p51 lab=t[48]}
C {devices/iopin.sym} -400 1020 0 0 {name=p52 lab=t[49]}
C {devices/iopin.sym} -400 1040 0 0 {name=p53 lab=t[50]}
C {devices/iopin.sym} -400 1060 0 0 {name=p54 lab=t[51]}
C {devices/iopin.sym} -400 1080 0 0 {name=p55 lab=t[52]}
C {devices/iopin.sym} -400 1100 0 0 {name=p56 lab=t[53]}
C {devices/iopin.sym} -400 1120 0 0 {name=p57 lab=t[54]}
C {devices/iopin.sym} -400 1140 0 0 {name=p58 lab=t[55]}
C {devices/iopin.sym} -400 1160 0 0 {name=p59 lab=t[56]}
C {devices/iopin.sym} -400 1180 0 0 {name=p60 lab=t[57]}
C {devices/iopin.sym} -400 1200 0 0 {name=p61 lab=t[58]}
C {devices/iopin.sym} -400 1220 0 0 {name=p62 lab=t[59]}
C {devices/iopin.sym} -400 1240 0 0 {name=p63 lab=t[60]}
C {devices/iopin.sym} -400 1260 0 0 {name=p64 lab=t[61]}
C {devices/iopin.sym} -400 1280 0 0 {name=p65 lab=t[62]}
C {devices/iopin.sym} -400 1300 0 0 {name=p66 lab=t[63]}
C {devices/iopin.sym} -400 1320 0 0 {name=p67 lab=t[64]}
C {devices/iopin.sym} -400 1340 0 0 {name=p68 lab=t[65]}
C {devices/iopin.sym} -400 1360 0 0 {name=p69 lab=t[66]}
C {devices/iopin.sym} -400 1380 0 0 {name=p70 lab=t[67]}
C {devices/iopin.sym} -400 1400 0 0 {name=p71 lab=t[68]}
C {devices/iopin.sym} -400 1420 0 0 {name=p72 lab=t[69]}
C {devices/iopin.sym} -400 1440 0 0 {name=p73 lab=t[70]}
C {devices/iopin.sym} -400 1460 0 0 {name=p74 lab=t[71]}
C {devices/iopin.sym} -400 1480 0 0 {name=p75 lab=t[72]}
C {devices/iopin.sym} -400 1500 0 0 {name=p76 lab=t[73]}
C {devices/iopin.sym} -400 1520 0 0 {name=p77 lab=t[74]}
C {devices/iopin.sym} -400 1540 0 0 {name=p78 lab=t[75]}
C {devices/iopin.sym} -400 1560 0 0 {name=p79 lab=t[76]}
C {devices/iopin.sym} -400 1580 0 0 {name=p80 lab=t[77]}
C {devices/iopin.sym} -400 1600 0 0 {name=p81 lab=t[78]}
C {devices/iopin.sym} -400 1620 0 0 {name=p82 lab=t[79]}
C {devices/iopin.sym} -400 1640 0 0 {name=p83 lab=t[80]}
C {devices/iopin.sym} -400 1660 0 0 {name=p84 lab=t[81]}
C {devices/iopin.sym} -400 1680 0 0 {name=p85 lab=t[82]}
C {devices/iopin.sym} -400 1700 0 0 {name=p86 lab=t[83]}
C {devices/iopin.sym} -400 1720 0 0 {name=p87 lab=t[84]}
C {devices/iopin.sym} -400 1740 0 0 {name=p88 lab=t[85]}
C {devices/iopin.sym} -400 1760 0 0 {name=p89 lab=t[86]}
C {devices/iopin.sym} -400 1780 0 0 {name=p90 lab=t[87]}
C {devices/iopin.sym} -400 1800 0 0 {name=p91 lab=t[88]}
C {devices/iopin.sym} -400 1820 0 0 {name=p92 lab=t[89]}
C {devices/iopin.sym} -400 1840 0 0 {name=p93 lab=t[90]}
C {devices/iopin.sym} -400 1860 0 0 {name=p94 lab=t[91]}
C {devices/iopin.sym} -400 1880 0 0 {name=p95 lab=t[92]}
C {devices/iopin.sym} -400 1900 0 0 {name=p96 lab=t[93]}
C {devices/iopin.sym} -400 1920 0 0 {name=p97 lab=t[94]}
C {devices/iopin.sym} -400 1940 0 0 {name=p98 lab=t[95]}
C {devices/iopin.sym} -400 1960 0 0 {name=p99 lab=t[96]}
C {devices/iopin.sym} -400 1980 0 0 {name=p100 lab=t[97]}
C {devices/iopin.sym} -400 2000 0 0 {name=p101 lab=t[98]}
C {devices/iopin.sym} -400 2020 0 0 {name=p102 lab=t[99]}
C {devices/iopin.sym} -400 2040 0 0 {name=p103 lab=t[100]}
C {devices/iopin.sym} -400 2060 0 0 {name=p104 lab=t[101]}
C {devices/iopin.sym} -400 2080 0 0 {name=p105 lab=t[102]}
C {devices/iopin.sym} -400 2100 0 0 {name=p106 lab=t[103]}
C {devices/iopin.sym} -400 2120 0 0 {name=p107 lab=t[104]}
C {devices/iopin.sym} -400 2140 0 0 {name=p108 lab=t[105]}
C {devices/iopin.sym} -400 2160 0 0 {name=p109 lab=t[106]}
C {devices/iopin.sym} -400 2180 0 0 {name=p110 lab=t[107]}
C {devices/iopin.sym} -400 2200 0 0 {name=p111 lab=t[108]}
C {devices/iopin.sym} -400 2220 0 0 {name=p112 lab=t[109]}
C {devices/iopin.sym} -400 2240 0 0 {name=p113 lab=t[110]}
C {devices/iopin.sym} -400 2260 0 0 {name=p114 lab=t[111]}
C {devices/iopin.sym} -400 2280 0 0 {name=p115 lab=t[112]}
C {devices/iopin.sym} -400 2300 0 0 {name=p116 lab=t[113]}
C {devices/iopin.sym} -400 2320 0 0 {name=p117 lab=t[114]}
C {devices/iopin.sym} -400 2340 0 0 {name=p118 lab=t[115]}
C {devices/iopin.sym} -400 2360 0 0 {name=p119 lab=t[116]}
C {devices/iopin.sym} -400 2380 0 0 {name=p120 lab=t[117]}
C {devices/iopin.sym} -400 2400 0 0 {name=p121 lab=t[118]}
C {devices/iopin.sym} -400 2420 0 0 {name=p122 lab=t[119]}
C {devices/iopin.sym} -400 2440 0 0 {name=p123 lab=t[120]}
C {devices/iopin.sym} -400 2460 0 0 {name=p124 lab=t[121]}
C {devices/iopin.sym} -400 2480 0 0 {name=p125 lab=t[122]}
C {devices/iopin.sym} -400 2500 0 0 {name=p126 lab=t[123]}
C {devices/iopin.sym} -400 2520 0 0 {name=p127 lab=t[124]}
C {devices/iopin.sym} -400 2540 0 0 {name=p128 lab=t[125]}
C {devices/iopin.sym} -400 2560 0 0 {name=p129 lab=t[126]}
C {devices/iopin.sym} -400 2580 0 0 {name=p130 lab=t[127]}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RB0 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l131 lab=b1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l133 lab=vss}
T {base unit 36.06 kohm, 16 of them make 576.96 kohm} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RB1 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l134 lab=b2}
C {devices/lab_pin.sym} 100 30 0 0 {name=l135 lab=b1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RB2 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l137 lab=b3}
C {devices/lab_pin.sym} 200 30 0 0 {name=l138 lab=b2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=RB3 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l140 lab=b4}
C {devices/lab_pin.sym} 300 30 0 0 {name=l141 lab=b3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RB4 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l143 lab=b5}
C {devices/lab_pin.sym} 400 30 0 0 {name=l144 lab=b4}
C {devices/lab_pin.sym} 380 0 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RB5 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l146 lab=b6}
C {devices/lab_pin.sym} 500 30 0 0 {name=l147 lab=b5}
C {devices/lab_pin.sym} 480 0 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RB6 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l149 lab=b7}
C {devices/lab_pin.sym} 600 30 0 0 {name=l150 lab=b6}
C {devices/lab_pin.sym} 580 0 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=RB7 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l152 lab=b8}
C {devices/lab_pin.sym} 700 30 0 0 {name=l153 lab=b7}
C {devices/lab_pin.sym} 680 0 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RB8 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l155 lab=b9}
C {devices/lab_pin.sym} 800 30 0 0 {name=l156 lab=b8}
C {devices/lab_pin.sym} 780 0 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=RB9 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l158 lab=b10}
C {devices/lab_pin.sym} 900 30 0 0 {name=l159 lab=b9}
C {devices/lab_pin.sym} 880 0 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=RB10 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l161 lab=b11}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l162 lab=b10}
C {devices/lab_pin.sym} 980 0 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RB11 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l164 lab=b12}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l165 lab=b11}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RB12 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l167 lab=b13}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l168 lab=b12}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=RB13 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l170 lab=b14}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l171 lab=b13}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RB14 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l173 lab=b15}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l174 lab=b14}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=RB15 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l176 lab=t[0]}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l177 lab=b15}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=RS0 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l179 lab=t[1]}
C {devices/lab_pin.sym} 0 330 0 0 {name=l180 lab=t[0]}
C {devices/lab_pin.sym} -20 300 0 0 {name=l181 lab=vss}
T {trim segment 360 ohm, 0.06% of 600 kohm, wide for a small head share} 20 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 300 0 0 {name=RS1 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l182 lab=t[2]}
C {devices/lab_pin.sym} 100 330 0 0 {name=l183 lab=t[1]}
C {devices/lab_pin.sym} 80 300 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 300 0 0 {name=RS2 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l185 lab=t[3]}
C {devices/lab_pin.sym} 200 330 0 0 {name=l186 lab=t[2]}
C {devices/lab_pin.sym} 180 300 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 300 0 0 {name=RS3 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l188 lab=t[4]}
C {devices/lab_pin.sym} 300 330 0 0 {name=l189 lab=t[3]}
C {devices/lab_pin.sym} 280 300 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 300 0 0 {name=RS4 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l191 lab=t[5]}
C {devices/lab_pin.sym} 400 330 0 0 {name=l192 lab=t[4]}
C {devices/lab_pin.sym} 380 300 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 300 0 0 {name=RS5 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l194 lab=t[6]}
C {devices/lab_pin.sym} 500 330 0 0 {name=l195 lab=t[5]}
C {devices/lab_pin.sym} 480 300 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 300 0 0 {name=RS6 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l197 lab=t[7]}
C {devices/lab_pin.sym} 600 330 0 0 {name=l198 lab=t[6]}
C {devices/lab_pin.sym} 580 300 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 300 0 0 {name=RS7 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l200 lab=t[8]}
C {devices/lab_pin.sym} 700 330 0 0 {name=l201 lab=t[7]}
C {devices/lab_pin.sym} 680 300 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 300 0 0 {name=RS8 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l203 lab=t[9]}
C {devices/lab_pin.sym} 800 330 0 0 {name=l204 lab=t[8]}
C {devices/lab_pin.sym} 780 300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 300 0 0 {name=RS9 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l206 lab=t[10]}
C {devices/lab_pin.sym} 900 330 0 0 {name=l207 lab=t[9]}
C {devices/lab_pin.sym} 880 300 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 300 0 0 {name=RS10 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l209 lab=t[11]}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l210 lab=t[10]}
C {devices/lab_pin.sym} 980 300 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 300 0 0 {name=RS11 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l212 lab=t[12]}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l213 lab=t[11]}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 300 0 0 {name=RS12 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l215 lab=t[13]}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l216 lab=t[12]}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 300 0 0 {name=RS13 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l218 lab=t[14]}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l219 lab=t[13]}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 300 0 0 {name=RS14 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l221 lab=t[15]}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l222 lab=t[14]}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 300 0 0 {name=RS15 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l224 lab=t[16]}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l225 lab=t[15]}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 300 0 0 {name=RS16 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l227 lab=t[17]}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l228 lab=t[16]}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 300 0 0 {name=RS17 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l230 lab=t[18]}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l231 lab=t[17]}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 300 0 0 {name=RS18 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l233 lab=t[19]}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l234 lab=t[18]}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 300 0 0 {name=RS19 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l236 lab=t[20]}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l237 lab=t[19]}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 300 0 0 {name=RS20 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l239 lab=t[21]}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l240 lab=t[20]}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 300 0 0 {name=RS21 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l242 lab=t[22]}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l243 lab=t[21]}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 300 0 0 {name=RS22 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l245 lab=t[23]}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l246 lab=t[22]}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 300 0 0 {name=RS23 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l248 lab=t[24]}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l249 lab=t[23]}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 300 0 0 {name=RS24 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l251 lab=t[25]}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l252 lab=t[24]}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 300 0 0 {name=RS25 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l254 lab=t[26]}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l255 lab=t[25]}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 300 0 0 {name=RS26 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l257 lab=t[27]}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l258 lab=t[26]}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 300 0 0 {name=RS27 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l260 lab=t[28]}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l261 lab=t[27]}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 300 0 0 {name=RS28 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l263 lab=t[29]}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l264 lab=t[28]}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 300 0 0 {name=RS29 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l266 lab=t[30]}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l267 lab=t[29]}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 300 0 0 {name=RS30 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l269 lab=t[31]}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l270 lab=t[30]}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 300 0 0 {name=RS31 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l272 lab=t[32]}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l273 lab=t[31]}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 500 0 0 {name=RS32 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l275 lab=t[33]}
C {devices/lab_pin.sym} 0 530 0 0 {name=l276 lab=t[32]}
C {devices/lab_pin.sym} -20 500 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 500 0 0 {name=RS33 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l278 lab=t[34]}
C {devices/lab_pin.sym} 100 530 0 0 {name=l279 lab=t[33]}
C {devices/lab_pin.sym} 80 500 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 500 0 0 {name=RS34 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l281 lab=t[35]}
C {devices/lab_pin.sym} 200 530 0 0 {name=l282 lab=t[34]}
C {devices/lab_pin.sym} 180 500 0 0 {name=l283 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 500 0 0 {name=RS35 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l284 lab=t[36]}
C {devices/lab_pin.sym} 300 530 0 0 {name=l285 lab=t[35]}
C {devices/lab_pin.sym} 280 500 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 500 0 0 {name=RS36 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l287 lab=t[37]}
C {devices/lab_pin.sym} 400 530 0 0 {name=l288 lab=t[36]}
C {devices/lab_pin.sym} 380 500 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 500 0 0 {name=RS37 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l290 lab=t[38]}
C {devices/lab_pin.sym} 500 530 0 0 {name=l291 lab=t[37]}
C {devices/lab_pin.sym} 480 500 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 500 0 0 {name=RS38 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l293 lab=t[39]}
C {devices/lab_pin.sym} 600 530 0 0 {name=l294 lab=t[38]}
C {devices/lab_pin.sym} 580 500 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 500 0 0 {name=RS39 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l296 lab=t[40]}
C {devices/lab_pin.sym} 700 530 0 0 {name=l297 lab=t[39]}
C {devices/lab_pin.sym} 680 500 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 500 0 0 {name=RS40 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l299 lab=t[41]}
C {devices/lab_pin.sym} 800 530 0 0 {name=l300 lab=t[40]}
C {devices/lab_pin.sym} 780 500 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 500 0 0 {name=RS41 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l302 lab=t[42]}
C {devices/lab_pin.sym} 900 530 0 0 {name=l303 lab=t[41]}
C {devices/lab_pin.sym} 880 500 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 500 0 0 {name=RS42 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l305 lab=t[43]}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l306 lab=t[42]}
C {devices/lab_pin.sym} 980 500 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 500 0 0 {name=RS43 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l308 lab=t[44]}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l309 lab=t[43]}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 500 0 0 {name=RS44 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l311 lab=t[45]}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l312 lab=t[44]}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 500 0 0 {name=RS45 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l314 lab=t[46]}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l315 lab=t[45]}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 500 0 0 {name=RS46 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l317 lab=t[47]}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l318 lab=t[46]}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 500 0 0 {name=RS47 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l320 lab=t[48]}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l321 lab=t[47]}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 500 0 0 {name=RS48 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l323 lab=t[49]}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l324 lab=t[48]}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 500 0 0 {name=RS49 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l326 lab=t[50]}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l327 lab=t[49]}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 500 0 0 {name=RS50 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l329 lab=t[51]}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l330 lab=t[50]}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 500 0 0 {name=RS51 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l332 lab=t[52]}
C {devices/lab_pin.sym} 1900 530 0 0 {name=l333 lab=t[51]}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 500 0 0 {name=RS52 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l335 lab=t[53]}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l336 lab=t[52]}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 500 0 0 {name=RS53 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l338 lab=t[54]}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l339 lab=t[53]}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 500 0 0 {name=RS54 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l341 lab=t[55]}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l342 lab=t[54]}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 500 0 0 {name=RS55 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l344 lab=t[56]}
C {devices/lab_pin.sym} 2300 530 0 0 {name=l345 lab=t[55]}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 500 0 0 {name=RS56 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l347 lab=t[57]}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l348 lab=t[56]}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 500 0 0 {name=RS57 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l350 lab=t[58]}
C {devices/lab_pin.sym} 2500 530 0 0 {name=l351 lab=t[57]}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 500 0 0 {name=RS58 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l353 lab=t[59]}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l354 lab=t[58]}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 500 0 0 {name=RS59 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l356 lab=t[60]}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l357 lab=t[59]}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 500 0 0 {name=RS60 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 470 0 0 {name=l359 lab=t[61]}
C {devices/lab_pin.sym} 2800 530 0 0 {name=l360 lab=t[60]}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l361 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 500 0 0 {name=RS61 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l362 lab=t[62]}
C {devices/lab_pin.sym} 2900 530 0 0 {name=l363 lab=t[61]}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 500 0 0 {name=RS62 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l365 lab=t[63]}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l366 lab=t[62]}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l367 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 500 0 0 {name=RS63 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 470 0 0 {name=l368 lab=t[64]}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l369 lab=t[63]}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 700 0 0 {name=RS64 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l371 lab=t[65]}
C {devices/lab_pin.sym} 0 730 0 0 {name=l372 lab=t[64]}
C {devices/lab_pin.sym} -20 700 0 0 {name=l373 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 700 0 0 {name=RS65 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l374 lab=t[66]}
C {devices/lab_pin.sym} 100 730 0 0 {name=l375 lab=t[65]}
C {devices/lab_pin.sym} 80 700 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 700 0 0 {name=RS66 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l377 lab=t[67]}
C {devices/lab_pin.sym} 200 730 0 0 {name=l378 lab=t[66]}
C {devices/lab_pin.sym} 180 700 0 0 {name=l379 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 700 0 0 {name=RS67 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l380 lab=t[68]}
C {devices/lab_pin.sym} 300 730 0 0 {name=l381 lab=t[67]}
C {devices/lab_pin.sym} 280 700 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 700 0 0 {name=RS68 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l383 lab=t[69]}
C {devices/lab_pin.sym} 400 730 0 0 {name=l384 lab=t[68]}
C {devices/lab_pin.sym} 380 700 0 0 {name=l385 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 700 0 0 {name=RS69 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l386 lab=t[70]}
C {devices/lab_pin.sym} 500 730 0 0 {name=l387 lab=t[69]}
C {devices/lab_pin.sym} 480 700 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 700 0 0 {name=RS70 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l389 lab=t[71]}
C {devices/lab_pin.sym} 600 730 0 0 {name=l390 lab=t[70]}
C {devices/lab_pin.sym} 580 700 0 0 {name=l391 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 700 0 0 {name=RS71 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l392 lab=t[72]}
C {devices/lab_pin.sym} 700 730 0 0 {name=l393 lab=t[71]}
C {devices/lab_pin.sym} 680 700 0 0 {name=l394 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 700 0 0 {name=RS72 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l395 lab=t[73]}
C {devices/lab_pin.sym} 800 730 0 0 {name=l396 lab=t[72]}
C {devices/lab_pin.sym} 780 700 0 0 {name=l397 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 700 0 0 {name=RS73 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l398 lab=t[74]}
C {devices/lab_pin.sym} 900 730 0 0 {name=l399 lab=t[73]}
C {devices/lab_pin.sym} 880 700 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 700 0 0 {name=RS74 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l401 lab=t[75]}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l402 lab=t[74]}
C {devices/lab_pin.sym} 980 700 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 700 0 0 {name=RS75 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l404 lab=t[76]}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l405 lab=t[75]}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 700 0 0 {name=RS76 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l407 lab=t[77]}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l408 lab=t[76]}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l409 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 700 0 0 {name=RS77 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l410 lab=t[78]}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l411 lab=t[77]}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 700 0 0 {name=RS78 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l413 lab=t[79]}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l414 lab=t[78]}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 700 0 0 {name=RS79 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l416 lab=t[80]}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l417 lab=t[79]}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l418 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 700 0 0 {name=RS80 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l419 lab=t[81]}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l420 lab=t[80]}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l421 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 700 0 0 {name=RS81 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l422 lab=t[82]}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l423 lab=t[81]}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 700 0 0 {name=RS82 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l425 lab=t[83]}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l426 lab=t[82]}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l427 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 700 0 0 {name=RS83 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l428 lab=t[84]}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l429 lab=t[83]}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l430 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 700 0 0 {name=RS84 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l431 lab=t[85]}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l432 lab=t[84]}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l433 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 700 0 0 {name=RS85 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l434 lab=t[86]}
C {devices/lab_pin.sym} 2100 730 0 0 {name=l435 lab=t[85]}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 700 0 0 {name=RS86 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l437 lab=t[87]}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l438 lab=t[86]}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l439 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 700 0 0 {name=RS87 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l440 lab=t[88]}
C {devices/lab_pin.sym} 2300 730 0 0 {name=l441 lab=t[87]}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l442 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 700 0 0 {name=RS88 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l443 lab=t[89]}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l444 lab=t[88]}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l445 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 700 0 0 {name=RS89 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l446 lab=t[90]}
C {devices/lab_pin.sym} 2500 730 0 0 {name=l447 lab=t[89]}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l448 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 700 0 0 {name=RS90 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l449 lab=t[91]}
C {devices/lab_pin.sym} 2600 730 0 0 {name=l450 lab=t[90]}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l451 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 700 0 0 {name=RS91 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l452 lab=t[92]}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l453 lab=t[91]}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l454 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 700 0 0 {name=RS92 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 670 0 0 {name=l455 lab=t[93]}
C {devices/lab_pin.sym} 2800 730 0 0 {name=l456 lab=t[92]}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l457 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 700 0 0 {name=RS93 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 670 0 0 {name=l458 lab=t[94]}
C {devices/lab_pin.sym} 2900 730 0 0 {name=l459 lab=t[93]}
C {devices/lab_pin.sym} 2880 700 0 0 {name=l460 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 700 0 0 {name=RS94 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l461 lab=t[95]}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l462 lab=t[94]}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l463 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 700 0 0 {name=RS95 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 670 0 0 {name=l464 lab=t[96]}
C {devices/lab_pin.sym} 3100 730 0 0 {name=l465 lab=t[95]}
C {devices/lab_pin.sym} 3080 700 0 0 {name=l466 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 900 0 0 {name=RS96 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l467 lab=t[97]}
C {devices/lab_pin.sym} 0 930 0 0 {name=l468 lab=t[96]}
C {devices/lab_pin.sym} -20 900 0 0 {name=l469 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 900 0 0 {name=RS97 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=l470 lab=t[98]}
C {devices/lab_pin.sym} 100 930 0 0 {name=l471 lab=t[97]}
C {devices/lab_pin.sym} 80 900 0 0 {name=l472 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 900 0 0 {name=RS98 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l473 lab=t[99]}
C {devices/lab_pin.sym} 200 930 0 0 {name=l474 lab=t[98]}
C {devices/lab_pin.sym} 180 900 0 0 {name=l475 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 900 0 0 {name=RS99 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l476 lab=t[100]}
C {devices/lab_pin.sym} 300 930 0 0 {name=l477 lab=t[99]}
C {devices/lab_pin.sym} 280 900 0 0 {name=l478 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 900 0 0 {name=RS100 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l479 lab=t[101]}
C {devices/lab_pin.sym} 400 930 0 0 {name=l480 lab=t[100]}
C {devices/lab_pin.sym} 380 900 0 0 {name=l481 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 900 0 0 {name=RS101 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l482 lab=t[102]}
C {devices/lab_pin.sym} 500 930 0 0 {name=l483 lab=t[101]}
C {devices/lab_pin.sym} 480 900 0 0 {name=l484 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 900 0 0 {name=RS102 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l485 lab=t[103]}
C {devices/lab_pin.sym} 600 930 0 0 {name=l486 lab=t[102]}
C {devices/lab_pin.sym} 580 900 0 0 {name=l487 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 900 0 0 {name=RS103 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l488 lab=t[104]}
C {devices/lab_pin.sym} 700 930 0 0 {name=l489 lab=t[103]}
C {devices/lab_pin.sym} 680 900 0 0 {name=l490 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 900 0 0 {name=RS104 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l491 lab=t[105]}
C {devices/lab_pin.sym} 800 930 0 0 {name=l492 lab=t[104]}
C {devices/lab_pin.sym} 780 900 0 0 {name=l493 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 900 0 0 {name=RS105 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l494 lab=t[106]}
C {devices/lab_pin.sym} 900 930 0 0 {name=l495 lab=t[105]}
C {devices/lab_pin.sym} 880 900 0 0 {name=l496 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 900 0 0 {name=RS106 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l497 lab=t[107]}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l498 lab=t[106]}
C {devices/lab_pin.sym} 980 900 0 0 {name=l499 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 900 0 0 {name=RS107 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l500 lab=t[108]}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l501 lab=t[107]}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l502 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 900 0 0 {name=RS108 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l503 lab=t[109]}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l504 lab=t[108]}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l505 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 900 0 0 {name=RS109 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l506 lab=t[110]}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l507 lab=t[109]}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l508 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 900 0 0 {name=RS110 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l509 lab=t[111]}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l510 lab=t[110]}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l511 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 900 0 0 {name=RS111 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l512 lab=t[112]}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l513 lab=t[111]}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l514 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 900 0 0 {name=RS112 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l515 lab=t[113]}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l516 lab=t[112]}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l517 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 900 0 0 {name=RS113 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l518 lab=t[114]}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l519 lab=t[113]}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l520 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 900 0 0 {name=RS114 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l521 lab=t[115]}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l522 lab=t[114]}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l523 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 900 0 0 {name=RS115 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l524 lab=t[116]}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l525 lab=t[115]}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l526 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 900 0 0 {name=RS116 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l527 lab=t[117]}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l528 lab=t[116]}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l529 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 900 0 0 {name=RS117 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l530 lab=t[118]}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l531 lab=t[117]}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l532 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 900 0 0 {name=RS118 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l533 lab=t[119]}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l534 lab=t[118]}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l535 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 900 0 0 {name=RS119 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l536 lab=t[120]}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l537 lab=t[119]}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l538 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 900 0 0 {name=RS120 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l539 lab=t[121]}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l540 lab=t[120]}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l541 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 900 0 0 {name=RS121 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 870 0 0 {name=l542 lab=t[122]}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l543 lab=t[121]}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l544 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 900 0 0 {name=RS122 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l545 lab=t[123]}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l546 lab=t[122]}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l547 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 900 0 0 {name=RS123 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l548 lab=t[124]}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l549 lab=t[123]}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l550 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 900 0 0 {name=RS124 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l551 lab=t[125]}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l552 lab=t[124]}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l553 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 900 0 0 {name=RS125 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 870 0 0 {name=l554 lab=t[126]}
C {devices/lab_pin.sym} 2900 930 0 0 {name=l555 lab=t[125]}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l556 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 900 0 0 {name=RS126 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l557 lab=t[127]}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l558 lab=t[126]}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l559 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 900 0 0 {name=RS127 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 870 0 0 {name=l560 lab=top}
C {devices/lab_pin.sym} 3100 930 0 0 {name=l561 lab=t[127]}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l562 lab=vss}
