v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=GP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VHV}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -160 0 0 {name=M1 L=0.5 W=30 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l2 lab=VHV}
C {devices/lab_pin.sym} -20 -160 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l4 lab=VHV}
T {high side, Ron under 1 kOhm at the VHV dip} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=M2 L=0.5 W=5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 lab=VOUT}
C {devices/lab_pin.sym} 20 110 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 80 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 lab=VSS}
T {low side, grounds the open line} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 -160 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=120 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l10 lab=VHV}
T {n-well diode, area in um2 and perim in um as these models take them} 460 -180 0 0 0.2 0.2 {}
T {wire load} 400 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=VOUT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 500 0 0 0 {name=C2 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=GP}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 lab=VSS}
