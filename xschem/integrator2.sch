v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=in}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=rst}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=rst_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode unit, long for matching} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {0.5 uA tail} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=virtual}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {lvt pair keeps headroom for the tail at vcm 0.85 V} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {matches M3} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {load unit, 0.25 uA} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {matches M5} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=2 W=1 nf=1 mult=4
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=first}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {four load units for 1 uA, no systematic offset} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M8 L=4 W=1 nf=1 mult=2
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
T {two units, 1 uA} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l33 lab=first}
C {devices/lab_pin.sym} 600 290 0 0 {name=l34 lab=miller}
T {1 pF Miller cap} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 260 0 0 {name=RC1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l35 lab=miller}
C {devices/lab_pin.sym} 900 290 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=vss}
T {60 kohm nulling resistor, above 1/gm of M7} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 260 0 0 {name=RI1 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l39 lab=ri_1}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l40 lab=vss}
T {R2 1.25 Mohm, eight segments} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 260 0 0 {name=RI2 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l41 lab=ri_1}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l42 lab=ri_2}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l43 lab=vss}
T {same segment} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=RI3 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l44 lab=ri_2}
C {devices/lab_pin.sym} 0 550 0 0 {name=l45 lab=ri_3}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=vss}
T {same segment} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 520 0 0 {name=RI4 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l47 lab=ri_3}
C {devices/lab_pin.sym} 300 550 0 0 {name=l48 lab=ri_4}
C {devices/lab_pin.sym} 280 520 0 0 {name=l49 lab=vss}
T {same segment} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 520 0 0 {name=RI5 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l50 lab=ri_4}
C {devices/lab_pin.sym} 600 550 0 0 {name=l51 lab=ri_5}
C {devices/lab_pin.sym} 580 520 0 0 {name=l52 lab=vss}
T {same segment} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 520 0 0 {name=RI6 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l53 lab=ri_5}
C {devices/lab_pin.sym} 900 550 0 0 {name=l54 lab=ri_6}
C {devices/lab_pin.sym} 880 520 0 0 {name=l55 lab=vss}
T {same segment} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 520 0 0 {name=RI7 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l56 lab=ri_6}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l57 lab=ri_7}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l58 lab=vss}
T {same segment} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 520 0 0 {name=RI8 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l59 lab=ri_7}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l60 lab=virtual}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l61 lab=vss}
T {same segment} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=RZ1 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l62 lab=out}
C {devices/lab_pin.sym} 0 810 0 0 {name=l63 lab=rz_1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l64 lab=vss}
T {Rz equal to R2, so Rz C2 is 2.5 T} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 780 0 0 {name=RZ2 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 750 0 0 {name=l65 lab=rz_1}
C {devices/lab_pin.sym} 300 810 0 0 {name=l66 lab=rz_2}
C {devices/lab_pin.sym} 280 780 0 0 {name=l67 lab=vss}
T {same segment} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 780 0 0 {name=RZ3 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 750 0 0 {name=l68 lab=rz_2}
C {devices/lab_pin.sym} 600 810 0 0 {name=l69 lab=rz_3}
C {devices/lab_pin.sym} 580 780 0 0 {name=l70 lab=vss}
T {same segment} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 780 0 0 {name=RZ4 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l71 lab=rz_3}
C {devices/lab_pin.sym} 900 810 0 0 {name=l72 lab=rz_4}
C {devices/lab_pin.sym} 880 780 0 0 {name=l73 lab=vss}
T {same segment} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 780 0 0 {name=RZ5 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l74 lab=rz_4}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l75 lab=rz_5}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l76 lab=vss}
T {same segment} 1140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 780 0 0 {name=RZ6 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l77 lab=rz_5}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l78 lab=rz_6}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l79 lab=vss}
T {same segment} 1440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1040 0 0 {name=RZ7 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l80 lab=rz_6}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l81 lab=rz_7}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 lab=vss}
T {same segment} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1040 0 0 {name=RZ8 L=155 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l83 lab=rz_7}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l84 lab=zero}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l85 lab=vss}
T {same segment} 240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1040 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l86 lab=virtual}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l87 lab=zero}
T {C2 20 pF, T/(R2 C2) is 0.4, bottom plate off the virtual ground} 540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1040 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l88 lab=out}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l89 lab=vss}
T {0.5 pF absorbs comparator kickback} 840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l90 lab=zero}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l91 lab=virtual}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l92 lab=rst}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l93 lab=vss}
T {reset across C2 only, Rz would slow it} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1040 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l94 lab=virtual}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l95 lab=zero}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l96 lab=rst_b}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l97 lab=vdd}
T {pfet half of the reset gate} 1440 1090 0 0 0.2 0.2 {}
T {Integrator 2, active RC with series zero} -600 -480 0 0 0.4 0.4 {}
