v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -4370 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -4340 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -4310 0 0 {name=p3 lab=iunit}
C {devices/iopin.sym} -600 -4280 0 0 {name=p4 lab=sum}
C {devices/iopin.sym} -600 -4250 0 0 {name=p5 lab=dump}
C {devices/ipin.sym} -600 -4220 0 0 {name=p6 lab=trim[0]}
C {devices/ipin.sym} -600 -4190 0 0 {name=p7 lab=trim[1]}
C {devices/ipin.sym} -600 -4160 0 0 {name=p8 lab=trim[2]}
C {devices/ipin.sym} -600 -4130 0 0 {name=p9 lab=trim[3]}
C {devices/ipin.sym} -600 -4100 0 0 {name=p10 lab=trim[4]}
C {devices/ipin.sym} -600 -4070 0 0 {name=p11 lab=trim[5]}
C {devices/ipin.sym} -600 -4040 0 0 {name=p12 lab=trim[6]}
C {devices/ipin.sym} -600 -4010 0 0 {name=p13 lab=trim_b[0]}
C {devices/ipin.sym} -600 -3980 0 0 {name=p14 lab=trim_b[1]}
C {devices/ipin.sym} -600 -3950 0 0 {name=p15 lab=trim_b[2]}
C {devices/ipin.sym} -600 -3920 0 0 {name=p16 lab=trim_b[3]}
C {devices/ipin.sym} -600 -3890 0 0 {name=p17 lab=trim_b[4]}
C {devices/ipin.sym} -600 -3860 0 0 {name=p18 lab=trim_b[5]}
C {devices/ipin.sym} -600 -3830 0 0 {name=p19 lab=trim_b[6]}
T {Offset trim DAC} -600 -4600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD L=8 W=2 nf=1 mult=172 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode, 172 parallel units share the 100 nA unit, 0.58 nA each, weak inversion} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB0 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {bit 0, 1 parallel units, W/L 2/8 for matching at 0.58 nA} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MB1 L=8 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 230 0 0 {name=l10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l11 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 280 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {bit 1, 2 parallel units, W/L 2/8 for matching at 0.58 nA} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MB2 L=8 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 230 0 0 {name=l14 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 200 0 0 {name=l15 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 540 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {bit 2, 4 parallel units, W/L 2/8 for matching at 0.58 nA} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MB3 L=8 W=2 nf=1 mult=8 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 760 200 0 0 {name=l19 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 800 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {bit 3, 8 parallel units, W/L 2/8 for matching at 0.58 nA} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MB4 L=8 W=2 nf=1 mult=16 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l22 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l23 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {bit 4, 16 parallel units, W/L 2/8 for matching at 0.58 nA} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MB5 L=8 W=2 nf=1 mult=32 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l26 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {bit 5, 32 parallel units, W/L 2/8 for matching at 0.58 nA} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MB6 L=8 W=2 nf=1 mult=64 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l30 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l31 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {bit 6, 64 parallel units, W/L 2/8 for matching at 0.58 nA} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MK L=8 W=2 nf=1 mult=64 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l172 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l173 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {64 units, the 64 steps that the sink takes from sum, drain at k within 0.2 V of the bits} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MKB L=8 W=2 nf=1 mult=64 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l176 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l177 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {64 units, the mirror's 37 nA, so that MKCB runs at the cascodes' density} 2110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MKC L=20 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l179 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 20 430 0 0 {name=l180 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l181 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 20 400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {input cascode, same size as MKOC so kd sits at ko} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MKD L=20 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 0 {name=l183 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 280 430 0 0 {name=l184 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 240 400 0 0 {name=l185 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 280 400 0 0 {name=l186 sig_type=std_logic lab=vss}
T {sink mirror input, 37 nA, long for matching and noise} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 400 0 0 {name=RKD L=6800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l187 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 520 430 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l189 sig_type=std_logic lab=vss}
T {6.8 Mohm, 0.25 V degeneration, else the nfet flicker noise of the sink dominates} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MKO L=20 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l190 sig_type=std_logic lab=ko}
C {devices/lab_pin.sym} 800 430 0 0 {name=l191 sig_type=std_logic lab=kos}
C {devices/lab_pin.sym} 760 400 0 0 {name=l192 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 800 400 0 0 {name=l193 sig_type=std_logic lab=vss}
T {sinks 64 steps from sum at every code} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=RKO L=6800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l194 sig_type=std_logic lab=kos}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l196 sig_type=std_logic lab=vss}
T {same degeneration as RKD} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MKOC L=20 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l197 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l198 sig_type=std_logic lab=ko}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l199 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l200 sig_type=std_logic lab=vss}
T {output cascode, long like MKC, weak inversion so 50 mV saturates it} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MKCB L=20 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l201 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l202 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l203 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l204 sig_type=std_logic lab=vss}
T {replica of MKC and MKOC, sets kc one Vgs above kb} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 400 0 0 {name=RKB0 L=6800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l205 sig_type=std_logic lab=kbm}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l207 sig_type=std_logic lab=vss}
T {two RKD units, 0.5 V at 37 nA, hold kd and ko 0.25 V above the degeneration} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 400 0 0 {name=RKB1 L=6800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 370 0 0 {name=l208 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 2080 430 0 0 {name=l209 sig_type=std_logic lab=kbm}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l210 sig_type=std_logic lab=vss}
T {second unit of the cascode bias resistor} 2110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSN0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 630 0 0 {name=l60 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l61 sig_type=std_logic lab=trim[0]}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bit 0 to sum, L=0.5 for low leakage, carries under 40 nA} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MSP0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l63 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 280 630 0 0 {name=l64 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 240 600 0 0 {name=l65 sig_type=std_logic lab=trim_b[0]}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {pfet half} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MDN0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l67 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 630 0 0 {name=l68 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 500 600 0 0 {name=l69 sig_type=std_logic lab=trim_b[0]}
C {devices/lab_pin.sym} 540 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {to dump, same size} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MDP0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l71 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 800 630 0 0 {name=l72 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 760 600 0 0 {name=l73 sig_type=std_logic lab=trim[0]}
C {devices/lab_pin.sym} 800 600 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {pfet half} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MSN1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l75 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l76 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l77 sig_type=std_logic lab=trim[1]}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {bit 1 to sum, L=0.5 for low leakage, carries under 40 nA} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MSP1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l79 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l80 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l81 sig_type=std_logic lab=trim_b[1]}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {pfet half} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MDN1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l83 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l84 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l85 sig_type=std_logic lab=trim_b[1]}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {to dump, same size} 1590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MDP1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l87 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l88 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l89 sig_type=std_logic lab=trim[1]}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {pfet half} 1850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MSN2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l91 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l92 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l93 sig_type=std_logic lab=trim[2]}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {bit 2 to sum, L=0.5 for low leakage, carries under 40 nA} 2110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 600 0 0 {name=MSP2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l95 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l96 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l97 sig_type=std_logic lab=trim_b[2]}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {pfet half} 2370 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MDN2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l99 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l100 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l101 sig_type=std_logic lab=trim_b[2]}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {to dump, same size} 2630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 600 0 0 {name=MDP2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l103 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l104 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2840 600 0 0 {name=l105 sig_type=std_logic lab=trim[2]}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {pfet half} 2890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSN3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l107 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 830 0 0 {name=l108 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l109 sig_type=std_logic lab=trim[3]}
C {devices/lab_pin.sym} 20 800 0 0 {name=l110 sig_type=std_logic lab=vss}
T {bit 3 to sum, L=0.5 for low leakage, carries under 40 nA} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MSP3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l111 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 280 830 0 0 {name=l112 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 240 800 0 0 {name=l113 sig_type=std_logic lab=trim_b[3]}
C {devices/lab_pin.sym} 280 800 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {pfet half} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MDN3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l115 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 830 0 0 {name=l116 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 500 800 0 0 {name=l117 sig_type=std_logic lab=trim_b[3]}
C {devices/lab_pin.sym} 540 800 0 0 {name=l118 sig_type=std_logic lab=vss}
T {to dump, same size} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MDP3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l119 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 800 830 0 0 {name=l120 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 760 800 0 0 {name=l121 sig_type=std_logic lab=trim[3]}
C {devices/lab_pin.sym} 800 800 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {pfet half} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MSN4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l123 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l124 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l125 sig_type=std_logic lab=trim[4]}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {bit 4 to sum, L=0.5 for low leakage, carries under 40 nA} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MSP4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l127 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l128 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l129 sig_type=std_logic lab=trim_b[4]}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {pfet half} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MDN4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l131 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l132 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l133 sig_type=std_logic lab=trim_b[4]}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {to dump, same size} 1590 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MDP4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l135 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1840 830 0 0 {name=l136 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l137 sig_type=std_logic lab=trim[4]}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {pfet half} 1850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=MSN5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l139 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l140 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l141 sig_type=std_logic lab=trim[5]}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l142 sig_type=std_logic lab=vss}
T {bit 5 to sum, L=0.5 for low leakage, carries under 40 nA} 2110 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 800 0 0 {name=MSP5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 770 0 0 {name=l143 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2360 830 0 0 {name=l144 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l145 sig_type=std_logic lab=trim_b[5]}
C {devices/lab_pin.sym} 2360 800 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {pfet half} 2370 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MDN5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l147 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l148 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l149 sig_type=std_logic lab=trim_b[5]}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l150 sig_type=std_logic lab=vss}
T {to dump, same size} 2630 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 800 0 0 {name=MDP5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 770 0 0 {name=l151 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2880 830 0 0 {name=l152 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2840 800 0 0 {name=l153 sig_type=std_logic lab=trim[5]}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {pfet half} 2890 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSN6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l155 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l156 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l157 sig_type=std_logic lab=trim_b[6]}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l158 sig_type=std_logic lab=vss}
T {bit 6 to sum while trim 6 is low, offset binary against the fixed sink} 30 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MSP6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 0 {name=l159 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l160 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l161 sig_type=std_logic lab=trim[6]}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {pfet half} 290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MDN6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l163 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l164 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l165 sig_type=std_logic lab=trim[6]}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l166 sig_type=std_logic lab=vss}
T {to dump, same size} 550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MDP6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l167 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l168 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l169 sig_type=std_logic lab=trim_b[6]}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {pfet half} 810 1040 0 0 0.2 0.2 {}
