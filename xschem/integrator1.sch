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
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=sum}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=1 nf=1 mult=2
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {two units, 1 uA tail} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=5 nf=1 mult=1
ad=1.45 pd=10.58 as=1.45 ps=10.58
nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=sum}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {lvt pair keeps headroom for the tail at vcm 0.85 V} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=1 W=5 nf=1 mult=1
ad=1.45 pd=10.58 as=1.45 ps=10.58
nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {matches M3} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {load unit, 0.5 uA} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {matches M5} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=2 W=2 nf=1 mult=5
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=first}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {five load units for 2.5 uA, no systematic offset} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M8 L=4 W=1 nf=1 mult=5
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
T {five units, 2.5 uA sinks C1 and R2 current} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C3 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l33 lab=first}
C {devices/lab_pin.sym} 600 290 0 0 {name=l34 lab=miller}
T {2 pF Miller cap, crossover near 1 MHz} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 260 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l35 lab=miller}
C {devices/lab_pin.sym} 900 290 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=vss}
T {100 kohm, its zero keeps 70 deg with 6 pF more at sum} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C1 model=cap_mim_m3_1 W=38.7 L=38.7 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l38 lab=sum}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l39 lab=out}
T {60 pF, one unit of x1 is 0.317 V, bottom plate on out} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l41 lab=sum}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l43 lab=vss}
T {reset, R*C1 well under 0.9 us at ss_cold} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l44 lab=sum}
C {devices/lab_pin.sym} 20 550 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=rst_b}
C {devices/lab_pin.sym} 20 520 0 0 {name=l47 lab=vdd}
T {pfet half of the reset gate} -60 570 0 0 0.2 0.2 {}
T {Integrator 1, Miller OTA with C1 and reset switch} -600 -480 0 0 0.4 0.4 {}
