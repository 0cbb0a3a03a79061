v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -4370 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -4340 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -4310 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -600 -4280 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -600 -4250 0 0 {name=p5 lab=dump}
T {Common-mode divider and dump buffer} -600 -4600 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RT L=1800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {divider, 1.8 Mohm each, 0.5 uA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=RL L=1800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {same as RT, so vcm is vdd/2} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CV W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {decoupling, 1.8 pF} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MI[1:0] L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {ibias diode, two units} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MT L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail, 0.25 uA} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MK L=8 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l17 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {standing sink, two units, 0.5 uA keeps the pass device fast enough for 55 deg at no load} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 430 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pair, weak inversion} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 0 {name=l25 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 280 430 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 400 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {pair, same as M1} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 430 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 500 400 0 0 {name=l31 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {mirror load} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 430 0 0 {name=l34 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 760 400 0 0 {name=l35 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 800 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {mirror load, same as M3} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l38 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l39 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pass device, sources up to 2.75 uA} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l41 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l42 sig_type=std_logic lab=z}
T {Miller capacitor} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CD W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l43 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l44 sig_type=std_logic lab=vss}
T {absorbs the switch charge of the DAC} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 400 0 0 {name=RZ L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l45 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l46 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {nulling resistor, 250 kohm, above 1/gm of the pass device at no load} 1850 440 0 0 0.2 0.2 {}
