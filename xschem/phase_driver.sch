v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDDIO}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
T {pre-driver} 60 -100 0 0 0.2 0.2 {}
T {sized so that its edge into the final gates stays below the output edge} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDDIO}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDIO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=pre}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=pre}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
T {final stage into about 13 pF of pump capacitance} 460 -100 0 0 0.2 0.2 {}
T {sets the 10 to 90 % edges, see doc/phase_driver.rst} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 L=0.5 W=120 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=pre}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDIO}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDDIO}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M4 L=0.5 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l15 lab=pre}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 420 230 0 0 {name=l18 lab=VSS}
