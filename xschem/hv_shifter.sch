v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=INB}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VHV}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VBIAS}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1 L=0.5 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=GP}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 lab=VHV}
C {devices/lab_pin.sym} -20 -400 0 1 {name=l3 lab=GPB}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VHV}
T {latch, weaker than the pull-down path} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M2 L=0.5 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l5 lab=GPB}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l6 lab=VHV}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l7 lab=GP}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l9 lab=YA}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} -20 -240 0 1 {name=l11 lab=VBIAS}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l12 lab=VHV}
T {clamp, body on VHV so junction leakage lifts GP} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -240 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l13 lab=YB}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l14 lab=GPB}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l15 lab=VBIAS}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l16 lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l17 lab=YA}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l18 lab=XA}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l19 lab=VBIAS}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l20 lab=VSS}
T {cascode, keeps the pull-downs near VBIAS} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l21 lab=YB}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l22 lab=XB}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l23 lab=VBIAS}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l25 lab=XA}
C {devices/lab_pin.sym} 20 110 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 80 0 1 {name=l27 lab=IN}
C {devices/lab_pin.sym} 20 80 0 0 {name=l28 lab=VSS}
T {pull-down, wins at VDDIO 2.7 V and -40 C} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 80 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l29 lab=XB}
C {devices/lab_pin.sym} 420 110 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 380 80 0 1 {name=l31 lab=INB}
C {devices/lab_pin.sym} 420 80 0 0 {name=l32 lab=VSS}
T {start-up capacitors} 800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l33 lab=VHV}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l34 lab=GP}
T {about 0.3 pF, ten times the GP parasitics} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -240 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l35 lab=GPB}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l36 lab=VBIAS}
T {about 0.2 pF, holds GPB near VBIAS at power-up} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 -400 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=80 perim=36 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l38 lab=VHV}
T {n-well diode, area in um2 and perim in um as these models take them} 1260 -420 0 0 0.2 0.2 {}
T {wire load} 800 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C3 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l39 lab=GP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 900 0 0 0 {name=C4 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l41 lab=GPB}
C {devices/lab_pin.sym} 900 30 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=C5 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l43 lab=YA}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 1100 0 0 0 {name=C6 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l45 lab=YB}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=C7 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l47 lab=XA}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 1300 0 0 0 {name=C8 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l49 lab=XB}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l50 lab=VSS}
