v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -600 -280 0 0 {name=p7 lab=d}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=d_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {local clock buffer} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=clk_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {local clock buffer} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=strobe}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=clk_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {drives tail and four precharge gates} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=strobe}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=clk_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {drives tail and four precharge gates} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=strobe}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {tail switch} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=left}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {small pair, loop shapes its offset and noise} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 L=0.5 W=1.05 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=right}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {wider than M6 by design, so an input of zero gives d=0 and never hangs} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=set_b}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=left}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 lab=reset_b}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
T {regenerative pair} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=reset_b}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 lab=right}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 lab=set_b}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
T {regenerative pair} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=l38 lab=set_b}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 lab=reset_b}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 lab=vdd}
T {regenerative pair} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 lab=reset_b}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 lab=set_b}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
T {regenerative pair} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l46 lab=set_b}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l47 lab=strobe}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 lab=vdd}
T {precharge} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l50 lab=reset_b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 lab=strobe}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {precharge} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 550 0 0 {name=l54 lab=left}
C {devices/lab_pin.sym} 280 520 0 0 {name=l55 lab=strobe}
C {devices/lab_pin.sym} 320 520 0 0 {name=l56 lab=vdd}
T {precharge, clears the stored charge} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 550 0 0 {name=l58 lab=right}
C {devices/lab_pin.sym} 580 520 0 0 {name=l59 lab=strobe}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 lab=vdd}
T {precharge, clears the stored charge} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l61 lab=set}
C {devices/lab_pin.sym} 920 550 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 880 520 0 0 {name=l63 lab=set_b}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 lab=vss}
T {equal loads on both sides, no offset} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l66 lab=set}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l67 lab=set_b}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 lab=vdd}
T {equal loads on both sides, no offset} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l69 lab=reset}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l71 lab=reset_b}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 lab=vss}
T {matches M16} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l74 lab=reset}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 lab=reset_b}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {matches M17} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l77 lab=d}
C {devices/lab_pin.sym} 320 810 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 280 780 0 0 {name=l79 lab=reset}
C {devices/lab_pin.sym} 320 780 0 0 {name=l80 lab=vss}
T {NOR3 for d} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l81 lab=d}
C {devices/lab_pin.sym} 620 810 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 580 780 0 0 {name=l83 lab=d_b}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 lab=vss}
T {NOR3 for d} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l85 lab=d}
C {devices/lab_pin.sym} 920 810 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 880 780 0 0 {name=l87 lab=rst}
C {devices/lab_pin.sym} 920 780 0 0 {name=l88 lab=vss}
T {rst forces d low} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1
ad=0.87 pd=6.58 as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l90 lab=pull1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l91 lab=rst}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 lab=vdd}
T {three in series, wide} 1140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1
ad=0.87 pd=6.58 as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l93 lab=pull1}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l94 lab=pull2}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l95 lab=reset}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l96 lab=vdd}
T {NOR3 for d} 1440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1
ad=0.87 pd=6.58 as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=pull2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l98 lab=d}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l99 lab=d_b}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {NOR3 for d} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l101 lab=d_b}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l102 lab=stack1}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l103 lab=set}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l104 lab=vss}
T {AOI21 for d_b} 240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l105 lab=stack1}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l107 lab=rst_b}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l108 lab=vss}
T {set is ignored during rst} 540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l109 lab=d_b}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l111 lab=d}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l112 lab=vss}
T {AOI21 for d_b} 840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l114 lab=pull3}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l115 lab=set}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l116 lab=vdd}
T {AOI21 for d_b} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l118 lab=pull3}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l119 lab=rst_b}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l120 lab=vdd}
T {AOI21 for d_b} 1440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=pull3}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l122 lab=d_b}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l123 lab=d}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {AOI21 for d_b} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l125 lab=rst_b}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l127 lab=rst}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l128 lab=vss}
T {local rst inverter} 240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l130 lab=rst_b}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l131 lab=rst}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l132 lab=vdd}
T {local rst inverter} 540 1350 0 0 0.2 0.2 {}
T {Comparator, StrongARM and SR latch} -600 -480 0 0 0.4 0.4 {}
