v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strings and tap multiplexer} -400 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss_body}
C {devices/iopin.sym} -480 20 0 0 {name=p54 lab=vss_foot}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=sig_top}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=sig_sense}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=ref_top}
C {devices/iopin.sym} -480 80 0 0 {name=p55 lab=ref_sense}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=sel_lo[7]}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=sel_lo[6]}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=sel_lo[5]}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=sel_lo[4]}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=sel_lo[3]}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=sel_lo[2]}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=sel_lo[1]}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=sel_lo[0]}
C {devices/iopin.sym} -400 260 0 0 {name=p14 lab=sel_lo_b[7]}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=sel_lo_b[6]}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=sel_lo_b[5]}
C {devices/iopin.sym} -400 320 0 0 {name=p17 lab=sel_lo_b[4]}
C {devices/iopin.sym} -400 340 0 0 {name=p18 lab=sel_lo_b[3]}
C {devices/iopin.sym} -400 360 0 0 {name=p19 lab=sel_lo_b[2]}
C {devices/iopin.sym} -400 380 0 0 {name=p20 lab=sel_lo_b[1]}
C {devices/iopin.sym} -400 400 0 0 {name=p21 lab=sel_lo_b[0]}
C {devices/iopin.sym} -400 420 0 0 {name=p22 lab=sel_hi[15]}
C {devices/iopin.sym} -400 440 0 0 {name=p23 lab=sel_hi[14]}
C {devices/iopin.sym} -400 460 0 0 {name=p24 lab=sel_hi[13]}
C {devices/iopin.sym} -400 480 0 0 {name=p25 lab=sel_hi[12]}
C {devices/iopin.sym} -400 500 0 0 {name=p26 lab=sel_hi[11]}
C {devices/iopin.sym} -400 520 0 0 {name=p27 lab=sel_hi[10]}
C {devices/iopin.sym} -400 540 0 0 {name=p28 lab=sel_hi[9]}
C {devices/iopin.sym} -400 560 0 0 {name=p29 lab=sel_hi[8]}
C {devices/iopin.sym} -400 580 0 0 {name=p30 lab=sel_hi[7]}
C {devices/iopin.sym} -400 600 0 0 {name=p31 lab=sel_hi[6]}
C {devices/iopin.sym} -400 620 0 0 {name=p32 lab=sel_hi[5]}
C {devices/iopin.sym} -400 640 0 0 {name=p33 lab=sel_hi[4]}
C {devices/iopin.sym} -400 660 0 0 {name=p34 lab=sel_hi[3]}
C {devices/iopin.sym} -400 680 0 0 {name=p35 lab=sel_hi[2]}
C {devices/iopin.sym} -400 700 0 0 {name=p36 lab=sel_hi[1]}
C {devices/iopin.sym} -400 720 0 0 {name=p37 lab=sel_hi[0]}
C {devices/iopin.sym} -400 740 0 0 {name=p38 lab=sel_hi_b[15]}
C {devices/iopin.sym} -400 760 0 0 {name=p39 lab=sel_hi_b[14]}
C {devices/iopin.sym} -400 780 0 0 {name=p40 lab=sel_hi_b[13]}
C {devices/iopin.sym} -400 800 0 0 {name=p41 lab=sel_hi_b[12]}
C {devices/iopin.sym} -400 820 0 0 {name=p42 lab=sel_hi_b[11]}
C {devices/iopin.sym} -400 840 0 0 {name=p43 lab=sel_hi_b[10]}
C {devices/iopin.sym} -400 860 0 0 {name=p44 lab=sel_hi_b[9]}
C {devices/iopin.sym} -400 880 0 0 {name=p45 lab=sel_hi_b[8]}
C {devices/iopin.sym} -400 900 0 0 {name=p46 lab=sel_hi_b[7]}
C {devices/iopin.sym} -400 920 0 0 {name=p47 lab=sel_hi_b[6]}
C {devices/iopin.sym} -400 940 0 0 {name=p48 lab=sel_hi_b[5]}
C {devices/iopin.sym} -400 960 0 0 {name=p49 lab=sel_hi_b[4]}
C {devices/iopin.sym} -400 980 0 0 {name=p50 lab=sel_hi_b[3]}
C {devices/iopin.sym} -400 1000 0 0 {name=p51 lab=sel_hi_b[2]}
C {devices/iopin.sym} -400 1020 0 0 {name=p52 lab=sel_hi_b[1]}
C {devices/iopin.sym} -400 1040 0 0 {name=p53 lab=sel_hi_b[0]}
T {Signal string} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RBS[15:0] L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=t[0],bs[15:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bs[15:1],vss_foot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss_body}
T {16 base units of 36.06 kohm, 576.96 kohm below tap t[0]} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=RSS[127:0] L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=sig_top,t[127:1]}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=t[127:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vss_body}
T {trim segments of 360 ohm, a 0.06% step of 600 kohm, wide so the heads weigh little} 20 180 0 0 0.2 0.2 {}
T {Reference string} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=RBR[15:0] L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l7 lab=r[0],br[15:1]}
C {devices/lab_pin.sym} 0 530 0 0 {name=l8 lab=br[15:1],vss_foot}
C {devices/lab_pin.sym} -20 500 0 0 {name=l9 lab=vss_body}
T {base units equal to the signal string's} 20 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 700 0 0 {name=RSR[64:0] L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l10 lab=ref_top,ref_sense,r[63:1]}
C {devices/lab_pin.sym} 0 730 0 0 {name=l11 lab=ref_sense,r[63:0]}
C {devices/lab_pin.sym} -20 700 0 0 {name=l12 lab=vss_body}
T {64 segments equal to the signal string's, so code 0 matches the reference, sensed at ref_sense} 20 680 0 0 0.2 0.2 {}
T {RSR[64] feeds the sensed head, as the signal string's top segment sits above tap t[127]} 20 760 0 0 0.2 0.2 {}
T {Tap multiplexer} 800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MLN[127:0] L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=t[127:0]}
C {devices/lab_pin.sym} 820 30 0 0 {name=l14 lab=g[15:0]*8}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=16*sel_lo[7:0]}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=vss_body}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MLP[127:0] L=0.35 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=t[127:0]}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=g[15:0]*8}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=16*sel_lo_b[7:0]}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {first level, tap t[k] to group g[k/8], lvt so one side conducts at any tap voltage} 840 -20 0 0 0.2 0.2 {}
T {minimum lvt lengths, the gates carry no DC current} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MHN[15:0] L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l21 lab=g[15:0]}
C {devices/lab_pin.sym} 820 330 0 0 {name=l22 lab=sig_sense}
C {devices/lab_pin.sym} 780 300 0 0 {name=l23 lab=sel_hi[15:0]}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 lab=vss_body}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MHP[15:0] L=0.35 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l25 lab=g[15:0]}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l26 lab=sig_sense}
C {devices/lab_pin.sym} 980 300 0 0 {name=l27 lab=sel_hi_b[15:0]}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l28 lab=vdd}
T {second level, group g[j] to the sense output, the same gate as the first} 840 280 0 0 0.2 0.2 {}
