v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Voltage-to-current converter} -400 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vin}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=sense}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=top}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=2 nf=1 mult=2
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {0.5 uA diode as two parallel copies of the 0.25 uA bias sink} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNT L=4 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 20 200 0 0 {name=l15 lab=vss}
T {tail 62 nA, low pair gm keeps the loop crossover well below the pass stack pole} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB1 L=4 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 20 400 0 0 {name=l19 lab=vss}
T {0.25 uA into vbp diode} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB2 L=4 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l20 lab=vcp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 20 600 0 0 {name=l23 lab=vss}
T {0.25 uA into vcp diode} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB1 L=20 W=4 nf=1 mult=2
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l27 lab=vdd}
T {vbp diode upper half, 0.25 uA as two copies of the folding source} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPSA1 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 lab=psa}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l31 lab=vdd}
T {folding source upper half, 0.125 uA, a 40 um stack halves its noise current at the same saturation voltage} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPSB1 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l33 lab=psb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l35 lab=vdd}
T {folding source upper half, equal to MPSA1} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPN1 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l37 lab=pn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 420 600 0 0 {name=l39 lab=vdd}
T {0.125 uA into vcn diode, upper half, a stack like the vbp diode so the copy ratio holds} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPCD L=20 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 lab=vcp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l43 lab=vdd}
T {weak diode puts vcp 1.35 V below vdd, so the pass stack and folding sources keep 0.3 V} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPCA L=2 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l44 lab=fa}
C {devices/lab_pin.sym} 820 230 0 0 {name=l45 lab=ma}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l47 lab=vdd}
T {folding cascode} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPCB L=2 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l48 lab=fb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l49 lab=gate}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 820 400 0 0 {name=l51 lab=vdd}
T {folding cascode} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MIA L=4 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l52 lab=fa}
C {devices/lab_pin.sym} 820 630 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=sense}
C {devices/lab_pin.sym} 820 600 0 0 {name=l55 lab=vss}
T {lvt pair in weak inversion keeps the tail saturated at vin 0.65 V, 160 um2 for flicker noise} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MIB L=4 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l56 lab=fb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l57 lab=tail}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 lab=vin}
C {devices/lab_pin.sym} 820 800 0 0 {name=l59 lab=vss}
T {lvt pair in weak inversion keeps the tail saturated at vin 0.65 V, 160 um2 for flicker noise} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNND L=8 W=0.5 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l60 lab=vcn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l61 lab=sn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l63 lab=vss}
T {weak diode on RND sets vcn above the mirror gate and its degeneration} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNCA L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l64 lab=ma}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l65 lab=na}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l67 lab=vss}
T {mirror cascode} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNCB L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l68 lab=gate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l69 lab=nb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l71 lab=vss}
T {mirror cascode} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNMA L=16 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l72 lab=na}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l73 lab=sa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=ma}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l75 lab=vss}
T {mirror 94 nA, 64 um2 for flicker noise} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNMB L=16 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l76 lab=nb}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l77 lab=sb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=ma}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l79 lab=vss}
T {mirror 94 nA, 64 um2 for flicker noise} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPP1 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l81 lab=pu}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 lab=gate}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l83 lab=vdd}
T {pass top quarter, 80 um stack for flicker noise, two 60 um fingers so that the OTA output keeps its cascode in saturation at ss_cold} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPP2 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l84 lab=pu}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l85 lab=pm}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l86 lab=gate}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l87 lab=vdd}
T {pass second quarter} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPPC L=1 W=20 nf=1 mult=1
ad=5.8 pd=40.58 as=5.8 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l88 lab=pd}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l89 lab=top}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l90 lab=vcp}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l91 lab=vdd}
T {pass cascode, wide for 0.1 V saturation at 2 uA} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPQ1 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l93 lab=qu}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l94 lab=gate}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l95 lab=vdd}
T {copy top quarter, equal to pass} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPQ2 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l96 lab=qu}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l97 lab=qm}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l98 lab=gate}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l99 lab=vdd}
T {copy second quarter} 2040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MPQC L=1 W=20 nf=1 mult=1
ad=5.8 pd=40.58 as=5.8 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l100 lab=qd}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l102 lab=vcp}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l103 lab=vdd}
T {copy cascode, equal to pass cascode} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 600 0 0 {name=RMA L=1600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l104 lab=sa}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l106 lab=vss}
T {1.6 Mohm, 0.15 V at 94 nA, so the mirror's own noise current falls about five times and its drain keeps 0.1 V at ss_cold} 2440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=RMB L=1600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l107 lab=sb}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l109 lab=vss}
T {equal to RMA} 2440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=RND L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l110 lab=sn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l112 lab=vss}
T {1.2 Mohm, 0.15 V at 0.125 uA, lifts vcn by the mirror's degeneration so the mirror drains keep their headroom} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MPB2 L=20 W=4 nf=1 mult=2
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l113 lab=pb}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l115 lab=vbp}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l116 lab=vdd}
T {vbp diode lower half} 3440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=MPSA2 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l117 lab=psa}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l118 lab=fa}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l120 lab=vdd}
T {folding source lower half} 3440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=MPSB2 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l121 lab=psb}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l122 lab=fb}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l123 lab=vbp}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l124 lab=vdd}
T {folding source lower half} 3440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MPN2 L=20 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l125 lab=pn}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l126 lab=vcn}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l127 lab=vbp}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l128 lab=vdd}
T {vcn source lower half} 3440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPP3 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=lmpp3s lab=pm}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=lmpp3d lab=pl}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=lmpp3g lab=gate}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=lmpp3b lab=vdd}
T {pass third quarter} 1640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPP4 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=lmpp4s lab=pl}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=lmpp4d lab=pd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=lmpp4g lab=gate}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=lmpp4b lab=vdd}
T {pass bottom quarter} 1640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPQ3 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=lmpq3s lab=qm}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=lmpq3d lab=ql}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=lmpq3g lab=gate}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=lmpq3b lab=vdd}
T {copy third quarter} 2040 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MPQ4 L=20 W=120 nf=2 mult=1
ad=17.4 pd=121.16 as=34.8 ps=242.32
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=lmpq4s lab=ql}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=lmpq4d lab=qd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=lmpq4g lab=gate}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=lmpq4b lab=vdd}
T {copy bottom quarter} 2040 -220 0 0 0.2 0.2 {}
