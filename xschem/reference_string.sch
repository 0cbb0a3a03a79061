v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference string} -400 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=top}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RB0 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=b1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=vss}
T {base unit 36.06 kohm, 16 of them make 576.96 kohm} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RB1 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l6 lab=b2}
C {devices/lab_pin.sym} 100 30 0 0 {name=l7 lab=b1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RB2 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=b3}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=b2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=RB3 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l12 lab=b4}
C {devices/lab_pin.sym} 300 30 0 0 {name=l13 lab=b3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RB4 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 lab=b5}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 lab=b4}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RB5 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l18 lab=b6}
C {devices/lab_pin.sym} 500 30 0 0 {name=l19 lab=b5}
C {devices/lab_pin.sym} 480 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RB6 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l21 lab=b7}
C {devices/lab_pin.sym} 600 30 0 0 {name=l22 lab=b6}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=RB7 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l24 lab=b8}
C {devices/lab_pin.sym} 700 30 0 0 {name=l25 lab=b7}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RB8 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l27 lab=b9}
C {devices/lab_pin.sym} 800 30 0 0 {name=l28 lab=b8}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=RB9 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l30 lab=b10}
C {devices/lab_pin.sym} 900 30 0 0 {name=l31 lab=b9}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=RB10 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 lab=b11}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 lab=b10}
C {devices/lab_pin.sym} 980 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RB11 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l36 lab=b12}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l37 lab=b11}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RB12 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l39 lab=b13}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l40 lab=b12}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=RB13 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l42 lab=b14}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l43 lab=b13}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RB14 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l45 lab=b15}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l46 lab=b14}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=RB15 L=155.125 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l48 lab=t0}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l49 lab=b15}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=RS0 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l51 lab=t1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l52 lab=t0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l53 lab=vss}
T {segment equal to the signal string's} 20 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 300 0 0 {name=RS1 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l54 lab=t2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l55 lab=t1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 300 0 0 {name=RS2 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l57 lab=t3}
C {devices/lab_pin.sym} 200 330 0 0 {name=l58 lab=t2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 300 0 0 {name=RS3 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l60 lab=t4}
C {devices/lab_pin.sym} 300 330 0 0 {name=l61 lab=t3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 300 0 0 {name=RS4 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l63 lab=t5}
C {devices/lab_pin.sym} 400 330 0 0 {name=l64 lab=t4}
C {devices/lab_pin.sym} 380 300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 300 0 0 {name=RS5 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l66 lab=t6}
C {devices/lab_pin.sym} 500 330 0 0 {name=l67 lab=t5}
C {devices/lab_pin.sym} 480 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 300 0 0 {name=RS6 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l69 lab=t7}
C {devices/lab_pin.sym} 600 330 0 0 {name=l70 lab=t6}
C {devices/lab_pin.sym} 580 300 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 300 0 0 {name=RS7 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l72 lab=t8}
C {devices/lab_pin.sym} 700 330 0 0 {name=l73 lab=t7}
C {devices/lab_pin.sym} 680 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 300 0 0 {name=RS8 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l75 lab=t9}
C {devices/lab_pin.sym} 800 330 0 0 {name=l76 lab=t8}
C {devices/lab_pin.sym} 780 300 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 300 0 0 {name=RS9 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l78 lab=t10}
C {devices/lab_pin.sym} 900 330 0 0 {name=l79 lab=t9}
C {devices/lab_pin.sym} 880 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 300 0 0 {name=RS10 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l81 lab=t11}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l82 lab=t10}
C {devices/lab_pin.sym} 980 300 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 300 0 0 {name=RS11 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l84 lab=t12}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l85 lab=t11}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 300 0 0 {name=RS12 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l87 lab=t13}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l88 lab=t12}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 300 0 0 {name=RS13 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l90 lab=t14}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l91 lab=t13}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 300 0 0 {name=RS14 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l93 lab=t15}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l94 lab=t14}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 300 0 0 {name=RS15 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l96 lab=t16}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l97 lab=t15}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 300 0 0 {name=RS16 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l99 lab=t17}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l100 lab=t16}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 300 0 0 {name=RS17 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l102 lab=t18}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l103 lab=t17}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 300 0 0 {name=RS18 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l105 lab=t19}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l106 lab=t18}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 300 0 0 {name=RS19 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l108 lab=t20}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l109 lab=t19}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 300 0 0 {name=RS20 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l111 lab=t21}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l112 lab=t20}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 300 0 0 {name=RS21 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l114 lab=t22}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l115 lab=t21}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 300 0 0 {name=RS22 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l117 lab=t23}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l118 lab=t22}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 300 0 0 {name=RS23 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l120 lab=t24}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l121 lab=t23}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 300 0 0 {name=RS24 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l123 lab=t25}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l124 lab=t24}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 300 0 0 {name=RS25 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l126 lab=t26}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l127 lab=t25}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 300 0 0 {name=RS26 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l129 lab=t27}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l130 lab=t26}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 300 0 0 {name=RS27 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l132 lab=t28}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l133 lab=t27}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 300 0 0 {name=RS28 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l135 lab=t29}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l136 lab=t28}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 300 0 0 {name=RS29 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l138 lab=t30}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l139 lab=t29}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 300 0 0 {name=RS30 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l141 lab=t31}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l142 lab=t30}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 300 0 0 {name=RS31 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l144 lab=t32}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l145 lab=t31}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 500 0 0 {name=RS32 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l147 lab=t33}
C {devices/lab_pin.sym} 0 530 0 0 {name=l148 lab=t32}
C {devices/lab_pin.sym} -20 500 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 500 0 0 {name=RS33 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l150 lab=t34}
C {devices/lab_pin.sym} 100 530 0 0 {name=l151 lab=t33}
C {devices/lab_pin.sym} 80 500 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 500 0 0 {name=RS34 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l153 lab=t35}
C {devices/lab_pin.sym} 200 530 0 0 {name=l154 lab=t34}
C {devices/lab_pin.sym} 180 500 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 500 0 0 {name=RS35 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l156 lab=t36}
C {devices/lab_pin.sym} 300 530 0 0 {name=l157 lab=t35}
C {devices/lab_pin.sym} 280 500 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 500 0 0 {name=RS36 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l159 lab=t37}
C {devices/lab_pin.sym} 400 530 0 0 {name=l160 lab=t36}
C {devices/lab_pin.sym} 380 500 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 500 0 0 {name=RS37 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l162 lab=t38}
C {devices/lab_pin.sym} 500 530 0 0 {name=l163 lab=t37}
C {devices/lab_pin.sym} 480 500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 500 0 0 {name=RS38 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l165 lab=t39}
C {devices/lab_pin.sym} 600 530 0 0 {name=l166 lab=t38}
C {devices/lab_pin.sym} 580 500 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 500 0 0 {name=RS39 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l168 lab=t40}
C {devices/lab_pin.sym} 700 530 0 0 {name=l169 lab=t39}
C {devices/lab_pin.sym} 680 500 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 500 0 0 {name=RS40 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l171 lab=t41}
C {devices/lab_pin.sym} 800 530 0 0 {name=l172 lab=t40}
C {devices/lab_pin.sym} 780 500 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 500 0 0 {name=RS41 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l174 lab=t42}
C {devices/lab_pin.sym} 900 530 0 0 {name=l175 lab=t41}
C {devices/lab_pin.sym} 880 500 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 500 0 0 {name=RS42 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l177 lab=t43}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l178 lab=t42}
C {devices/lab_pin.sym} 980 500 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 500 0 0 {name=RS43 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l180 lab=t44}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l181 lab=t43}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 500 0 0 {name=RS44 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l183 lab=t45}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l184 lab=t44}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 500 0 0 {name=RS45 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l186 lab=t46}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l187 lab=t45}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 500 0 0 {name=RS46 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l189 lab=t47}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l190 lab=t46}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 500 0 0 {name=RS47 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l192 lab=t48}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l193 lab=t47}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 500 0 0 {name=RS48 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l195 lab=t49}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l196 lab=t48}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 500 0 0 {name=RS49 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l198 lab=t50}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l199 lab=t49}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 500 0 0 {name=RS50 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l201 lab=t51}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l202 lab=t50}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 500 0 0 {name=RS51 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l204 lab=t52}
C {devices/lab_pin.sym} 1900 530 0 0 {name=l205 lab=t51}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 500 0 0 {name=RS52 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l207 lab=t53}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l208 lab=t52}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 500 0 0 {name=RS53 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l210 lab=t54}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l211 lab=t53}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 500 0 0 {name=RS54 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l213 lab=t55}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l214 lab=t54}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 500 0 0 {name=RS55 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l216 lab=t56}
C {devices/lab_pin.sym} 2300 530 0 0 {name=l217 lab=t55}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 500 0 0 {name=RS56 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l219 lab=t57}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l220 lab=t56}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 500 0 0 {name=RS57 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l222 lab=t58}
C {devices/lab_pin.sym} 2500 530 0 0 {name=l223 lab=t57}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 500 0 0 {name=RS58 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l225 lab=t59}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l226 lab=t58}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 500 0 0 {name=RS59 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l228 lab=t60}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l229 lab=t59}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 500 0 0 {name=RS60 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 470 0 0 {name=l231 lab=t61}
C {devices/lab_pin.sym} 2800 530 0 0 {name=l232 lab=t60}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 500 0 0 {name=RS61 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l234 lab=t62}
C {devices/lab_pin.sym} 2900 530 0 0 {name=l235 lab=t61}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 500 0 0 {name=RS62 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l237 lab=t63}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l238 lab=t62}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 500 0 0 {name=RS63 L=5.063 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 470 0 0 {name=l240 lab=top}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l241 lab=t63}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l242 lab=vss}
