v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -4370 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -4340 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -4310 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -600 -4280 0 0 {name=p4 lab=sum}
C {devices/iopin.sym} -600 -4250 0 0 {name=p5 lab=dump}
C {devices/iopin.sym} -600 -4220 0 0 {name=p6 lab=sig}
C {devices/ipin.sym} -600 -4190 0 0 {name=p7 lab=d}
C {devices/ipin.sym} -600 -4160 0 0 {name=p8 lab=d_b}
C {devices/ipin.sym} -600 -4130 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} -600 -4100 0 0 {name=p10 lab=rst_b}
C {devices/iopin.sym} -600 -4070 0 0 {name=p11 lab=iunit}
T {Reference current DAC} -600 -4600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD[19:0] L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=sd[19:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode, 20 units take iref, W/L 4/20, long for flicker noise, wide so it saturates below 0.2 V at 100 nA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RD[19:0] L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=sd[19:0]}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {2.5 Mohm, 0.25 V degeneration at 100 nA cuts unit flicker noise} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MCD L=2 W=4 nf=1 mult=20 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {cascode, one parallel copy for each unit, holds the unit drains near 0.5 V} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MF[5:0] L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l12 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=sf[5:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {fixed 0.30 iref, W/L 4/20, long for flicker noise, wide so it saturates below 0.2 V at 100 nA} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=RF[5:0] L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l16 sig_type=std_logic lab=sf[5:0]}
C {devices/lab_pin.sym} 260 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2.5 Mohm, 0.25 V degeneration at 100 nA cuts unit flicker noise} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MCF L=2 W=4 nf=1 mult=6 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l19 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 540 230 0 0 {name=l20 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {cascode, one parallel copy for each unit, holds the unit drains near 0.5 V} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS[18:0] L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=ss[18:0]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {steered 0.95 iref, W/L 4/20, long for flicker noise, wide so it saturates below 0.2 V at 100 nA} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 400 0 0 {name=RS[18:0] L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l27 sig_type=std_logic lab=ss[18:0]}
C {devices/lab_pin.sym} 260 430 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {2.5 Mohm, 0.25 V degeneration at 100 nA cuts unit flicker noise} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MCS L=2 W=4 nf=1 mult=19 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l30 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 540 430 0 0 {name=l31 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 500 400 0 0 {name=l32 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {cascode, one parallel copy for each unit, holds the unit drains near 0.5 V} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 600 0 0 {name=l37 sig_type=std_logic lab=vss}
T {one unit feeds the offset DAC, W/L 4/20, long for flicker noise, wide so it saturates below 0.2 V at 100 nA} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 600 0 0 {name=RU L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l38 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 260 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2.5 Mohm, 0.25 V degeneration at 100 nA cuts unit flicker noise} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MCU L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l41 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 540 630 0 0 {name=l42 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 500 600 0 0 {name=l43 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {cascode, one parallel copy for each unit, holds the unit drains near 0.5 V} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MX L=20 W=4 nf=1 mult=19 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l45 sig_type=std_logic lab=xx}
C {devices/lab_pin.sym} 20 830 0 0 {name=l46 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l47 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 800 0 0 {name=l48 sig_type=std_logic lab=vss}
T {complement of the steered group, 19 parallel copies, matching not needed} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 800 0 0 {name=RX[18:0] L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l49 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 260 830 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 800 0 0 {name=l51 sig_type=std_logic lab=vss}
T {19 unit resistors in parallel, drawn as instances because m= on the kit resistor is ignored} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MCX L=2 W=4 nf=1 mult=19 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l52 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 540 830 0 0 {name=l53 sig_type=std_logic lab=xx}
C {devices/lab_pin.sym} 500 800 0 0 {name=l54 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 800 0 0 {name=l55 sig_type=std_logic lab=vss}
T {cascode} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MB L=20 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l56 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l57 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l59 sig_type=std_logic lab=vss}
T {bias unit, copy of one unit} 30 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1000 0 0 {name=RB L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 970 0 0 {name=l60 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l62 sig_type=std_logic lab=vss}
T {same degeneration as the units} 290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPB L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l64 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {mirror for the cascode bias, long for low noise} 550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MPV L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l68 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {100 nA into the cascode bias diode} 810 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MV L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l71 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l72 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l73 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l74 sig_type=std_logic lab=vss}
T {replica of the cascode} 1070 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1000 0 0 {name=RV L=5000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l75 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l77 sig_type=std_logic lab=vss}
T {5 Mohm puts the unit drains 0.5 V up, tracks the degeneration} 1330 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l79 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {sel is d and not rst, NOR of d_b and rst, minimum length, pfets doubled for the stack} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l82 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l83 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l84 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {NOR stack} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l86 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l88 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l89 sig_type=std_logic lab=vss}
T {minimum nfet} 550 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l90 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l92 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l93 sig_type=std_logic lab=vss}
T {minimum nfet} 810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MLP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l95 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l96 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {inverter for sel_b} 1070 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l98 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l100 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l101 sig_type=std_logic lab=vss}
T {minimum nfet} 1330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MSN1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l102 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l103 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l104 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l105 sig_type=std_logic lab=vss}
T {fixed to sum, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 30 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=MSP1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l106 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l107 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l108 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 290 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MSN2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l110 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l111 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l112 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l113 sig_type=std_logic lab=vss}
T {fixed to dump, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 550 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=MSP2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l114 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l115 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l116 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 810 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MSN3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l118 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l119 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l120 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l121 sig_type=std_logic lab=vss}
T {steer to sum, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 1070 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MSP3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l122 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l123 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l124 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 1330 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=MSN4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=l126 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1580 1430 0 0 {name=l127 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l128 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l129 sig_type=std_logic lab=vss}
T {steer to dump, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 1590 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1400 0 0 {name=MSP4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1370 0 0 {name=l130 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1840 1430 0 0 {name=l131 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l132 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 1850 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=MSN5 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l134 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l135 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l136 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l137 sig_type=std_logic lab=vss}
T {sig to sum, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 2110 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1400 0 0 {name=MSP5 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1370 0 0 {name=l138 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 2360 1430 0 0 {name=l139 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l140 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 2370 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MSN6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l142 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l143 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l144 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l145 sig_type=std_logic lab=vss}
T {sig to dump, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 2630 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1400 0 0 {name=MSP6 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1370 0 0 {name=l146 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 2880 1430 0 0 {name=l147 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2840 1400 0 0 {name=l148 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 2890 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSN7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l150 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l151 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l152 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l153 sig_type=std_logic lab=vss}
T {spare to dump, nfet half, W=4 for a few mV at 2 uA, L=0.5 for low leakage} 30 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=MSP7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l154 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l155 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l156 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {pfet half, helps at ff} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=MSN8 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l158 sig_type=std_logic lab=alt}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l159 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l160 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l161 sig_type=std_logic lab=vss}
T {complement draws from alt while the steered group uses dump} 550 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=MSP8 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l162 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l163 sig_type=std_logic lab=alt}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l164 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l165 sig_type=std_logic lab=vdd}
T {pfet half} 810 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MPA L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l167 sig_type=std_logic lab=alt}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l168 sig_type=std_logic lab=alt}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {diode holds alt near vcm, so spare swings little when it moves to dump} 1070 1640 0 0 0.2 0.2 {}
