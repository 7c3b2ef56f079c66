v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VCCD}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDDIO}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
T {input inverter on VCCD} -40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l1 lab=INV}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=VCCD}
C {devices/lab_pin.sym} -20 -240 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l4 lab=VCCD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=INV}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l9 lab=INBUF}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l10 lab=VCCD}
C {devices/lab_pin.sym} 180 -240 0 1 {name=l11 lab=INV}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l12 lab=VCCD}
T {second stage evens the two latch paths} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -80 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l13 lab=INBUF}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l15 lab=INV}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l16 lab=VSS}
T {latch on VDDIO} 360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l17 lab=NA}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l18 lab=VDDIO}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l19 lab=NB}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l20 lab=VDDIO}
T {weak loads, flips at VCCD 1.62 V with VDDIO 3.6 V} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l22 lab=VDDIO}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l23 lab=NA}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l24 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=M5 L=0.5 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l25 lab=NA}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l27 lab=INV}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l28 lab=VSS}
T {pull-downs six times the loads} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -80 0 0 {name=M6 L=0.5 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l31 lab=INBUF}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l32 lab=VSS}
T {output buffers} 1160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M7 L=0.5 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l34 lab=VDDIO}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l35 lab=NB}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l36 lab=VDDIO}
T {threshold skewed low to even the delays} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -240 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 -240 0 1 {name=l39 lab=NB}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l41 lab=OUTB}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l42 lab=VDDIO}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l43 lab=NA}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l44 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -240 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l45 lab=OUTB}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l47 lab=NA}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l48 lab=VSS}
T {wire load} 1200 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=C1 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l49 lab=INV}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 1300 0 0 0 {name=C2 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l51 lab=NA}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 1700 0 0 0 {name=C6 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l53 lab=INBUF}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 1400 0 0 0 {name=C3 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 1500 0 0 0 {name=C4 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1600 0 0 0 {name=C5 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l59 lab=OUTB}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l60 lab=VSS}
