v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -4370 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -4340 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -4310 0 0 {name=p3 lab=ib_sig}
C {devices/iopin.sym} -600 -4280 0 0 {name=p4 lab=ib_ref}
C {devices/iopin.sym} -600 -4250 0 0 {name=p5 lab=ib_int1}
C {devices/iopin.sym} -600 -4220 0 0 {name=p6 lab=ib_int2}
C {devices/iopin.sym} -600 -4190 0 0 {name=p7 lab=ib_vcm}
T {Bias generator} -600 -4600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {beta multiplier, W/L 5/2 runs in weak inversion at 1 uA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN2[7:0] L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {8 units, ratio 8 sets 54 mV across RS} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=RS L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {about 75 kohm sets 1 uA} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP1[1:0] L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {two units, 1 uA, wide for headroom at ss_cold} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP2[1:0] L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {diode, two units like MP1} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MO_ib_sig L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=ib_sig}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {one unit, 0.5 uA} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MO_ib_ref L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 sig_type=std_logic lab=ib_ref}
C {devices/lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {one unit, 0.5 uA} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MO_ib_int1 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 sig_type=std_logic lab=ib_int1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 540 200 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {one unit, 0.5 uA} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MO_ib_int2 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 sig_type=std_logic lab=ib_int2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l34 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 800 200 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {one unit, 0.5 uA} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MO_ib_vcm L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l37 sig_type=std_logic lab=ib_vcm}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {one unit, 0.5 uA} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MS2[7:0] L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l40 sig_type=std_logic lab=vdd,su7,su6,su5,su4,su3,su2,su1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l41 sig_type=std_logic lab=su7,su6,su5,su4,su3,su2,su1,su0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {start-up pull-up, eight 20 um in series, about 0.1 uA} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MS3 L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 0 {name=l44 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 280 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 400 0 0 {name=l46 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {four times MN1, pulls su0 low once the core runs} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l48 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 540 430 0 0 {name=l49 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l50 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 540 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {kicks current from vgp into vgn while su0 is high} 550 440 0 0 0.2 0.2 {}
