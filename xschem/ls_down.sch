v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VCCD}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l1 lab=MID}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=VCCD}
C {devices/lab_pin.sym} -20 -240 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l4 lab=VCCD}
T {input at VDDIO level} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=MID}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -240 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l10 lab=VCCD}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l11 lab=MID}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l12 lab=VCCD}
T {drives one core buffer} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l15 lab=MID}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l16 lab=VSS}
T {wire load} 800 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C1 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=MID}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 900 0 0 0 {name=C2 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
