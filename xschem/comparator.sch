v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VFB}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=SAMPLE}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=ARM}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=DEC}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=VHV_OK}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VDDIO}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {sample clock, 8/0.5 and 4/0.5 drive the tail switch and four reset switches} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=SAMPLE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDDIO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=eval_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=SAMPLE}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=eval_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=C1 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=eval_b}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=VSS}
T {tail switch 2/0.5 limits the pair's overdrive with its gates near 0.8 V, so the latch's mismatch stays small at the input; input pair 24/2 for offset, body on VDDIO} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l11 lab=eval_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 lab=VDDIO}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 20 570 0 0 {name=l14 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M4 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l15 lab=gate_fb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l16 lab=VDDIO}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=x_fb}
C {devices/lab_pin.sym} 20 770 0 0 {name=l18 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M5 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l19 lab=gate_ref}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l20 lab=VDDIO}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 lab=x_ref}
C {devices/lab_pin.sym} 20 970 0 0 {name=l22 lab=tail}
C {devices/capa.sym} 0 1200 0 0 {name=C2 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l24 lab=VSS}
T {kickback dummies at 0.9 of the pair; the weak 0.7/1 pull-down lets dummy_b fall as slowly as the pair turns on} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=SAMPLE}
C {devices/lab_pin.sym} 420 0 0 0 {name=l26 lab=VDDIO}
C {devices/lab_pin.sym} 420 30 0 0 {name=l27 lab=dummy_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l28 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M7 L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=SAMPLE}
C {devices/lab_pin.sym} 420 200 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l31 lab=dummy_b}
C {devices/lab_pin.sym} 420 230 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M8 L=2 W=21.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 lab=gate_fb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l34 lab=VDDIO}
C {devices/lab_pin.sym} 420 430 0 0 {name=l35 lab=dummy_b}
C {devices/lab_pin.sym} 420 370 0 0 {name=l36 lab=dummy_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=M9 L=2 W=21.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l37 lab=gate_ref}
C {devices/lab_pin.sym} 420 600 0 0 {name=l38 lab=VDDIO}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=dummy_b}
C {devices/lab_pin.sym} 420 570 0 0 {name=l40 lab=dummy_b}
T {input followers, native 16/2 so that VFB and VREF see only a static gate and the pair's charge comes from VDDIO; 16/2 for offset} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 800 0 0 {name=M10 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l41 lab=VFB}
C {devices/lab_pin.sym} 420 800 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 420 770 0 0 {name=l43 lab=VDDIO}
C {devices/lab_pin.sym} 420 830 0 0 {name=l44 lab=gate_fb}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 1000 0 0 {name=M11 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l45 lab=VREF}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l47 lab=VDDIO}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l48 lab=gate_ref}
T {follower sinks 0.5/20 with the gate on VDDIO, about 3.5 uA each over the corners} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M50 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l221 lab=VDDIO}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l223 lab=gate_fb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=M51 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l225 lab=VDDIO}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l227 lab=gate_ref}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 400 1600 0 0 {name=C3 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l49 lab=gate_fb}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 400 1800 0 0 {name=C4 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l51 lab=gate_ref}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l52 lab=VSS}
T {regeneration, small for speed} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=out_ref}
C {devices/lab_pin.sym} 820 0 0 0 {name=l54 lab=VDDIO}
C {devices/lab_pin.sym} 820 30 0 0 {name=l55 lab=out_fb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l56 lab=x_fb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l57 lab=out_fb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l58 lab=VDDIO}
C {devices/lab_pin.sym} 820 230 0 0 {name=l59 lab=out_ref}
C {devices/lab_pin.sym} 820 170 0 0 {name=l60 lab=x_ref}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l61 lab=out_ref}
C {devices/lab_pin.sym} 820 400 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 820 370 0 0 {name=l63 lab=out_fb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=out_fb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 820 570 0 0 {name=l67 lab=out_ref}
C {devices/lab_pin.sym} 820 630 0 0 {name=l68 lab=VSS}
T {reset to ground while SAMPLE is low, 1/0.5 clears the nodes within the reset} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l69 lab=eval_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l71 lab=x_fb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l73 lab=eval_b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l75 lab=x_ref}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l77 lab=eval_b}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l79 lab=out_fb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 lab=eval_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l83 lab=out_ref}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 1200 800 0 0 {name=C5 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l85 lab=x_fb}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 1200 1000 0 0 {name=C6 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l87 lab=x_ref}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 1200 1200 0 0 {name=C7 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l89 lab=out_fb}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 1200 1400 0 0 {name=C8 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l91 lab=out_ref}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l92 lab=VSS}
T {equal buffers, so that the latch state never loads one side more} 1660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l93 lab=out_fb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l94 lab=VDDIO}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l95 lab=reset_b}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l96 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l97 lab=out_fb}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l99 lab=reset_b}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l101 lab=out_ref}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l102 lab=VDDIO}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l103 lab=set_b}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l104 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l105 lab=out_ref}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l107 lab=set_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l108 lab=VSS}
T {set-reset latch, out_ref high sets DEC; ARM low holds DEC high, so the pump skips until the first decision} 2060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l109 lab=set_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l110 lab=VDDIO}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l111 lab=DEC}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l112 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=M25 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l113 lab=dec_b}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l114 lab=VDDIO}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l115 lab=DEC}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l116 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l117 lab=ARM}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l118 lab=VDDIO}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l119 lab=DEC}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l120 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l121 lab=set_b}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l123 lab=DEC}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l124 lab=dec_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=M28 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l125 lab=dec_b}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l127 lab=dec_n1}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l128 lab=dec_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1000 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l129 lab=ARM}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l131 lab=dec_n2}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l133 lab=reset_b}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l134 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l135 lab=dec_b}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l136 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1400 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l137 lab=DEC}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l138 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l139 lab=dec_b}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l140 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1600 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l141 lab=reset_b}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l143 lab=dec_b}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l144 lab=dec_b_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1800 0 0 {name=M33 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l145 lab=DEC}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l147 lab=dec_b_n}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 2000 2000 0 0 {name=C9 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l149 lab=DEC}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l150 lab=VSS}
T {ARM inverted for the flag clears and the shared write head} 2460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l151 lab=ARM}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l152 lab=VDDIO}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l153 lab=arm_n}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l154 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l155 lab=ARM}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l157 lab=arm_n}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l158 lab=VSS}
T {seen, set by the buffered low decision (reset_b) while ARM is high, cleared while ARM is low; 4/0.5 writes against a 1/2 and 0.5/2 keeper} 2460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 400 0 0 {name=M36 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l159 lab=arm_n}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l160 lab=VDDIO}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l161 lab=flag_head}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l162 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=M37 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l163 lab=reset_b}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l164 lab=VDDIO}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l165 lab=seen}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l166 lab=flag_head}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 800 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l167 lab=arm_n}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l169 lab=seen}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1000 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l171 lab=seen}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l172 lab=VDDIO}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l173 lab=seen_b}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l174 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l175 lab=seen}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l177 lab=seen_b}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1400 0 0 {name=M41 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l179 lab=seen_b}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l180 lab=VDDIO}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l181 lab=seen}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l182 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1600 0 0 {name=M42 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l183 lab=seen_b}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l185 lab=seen}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l186 lab=VSS}
C {devices/capa.sym} 2400 1800 0 0 {name=C11 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l187 lab=seen}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l188 lab=VSS}
T {the flags hang on set_b and reset_b, never on the latch outputs, so their state cannot load one side} 2460 1900 0 0 0.2 0.2 {}
T {VHV_OK, set by the buffered high decision (set_b) once seen is set, sticky until ARM falls; three 4/0.5 writes in series against a 1/1 and 0.5/1 keeper} 2860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M43 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l189 lab=set_b}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l190 lab=VDDIO}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l191 lab=ok_mid}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l192 lab=flag_head}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 200 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l193 lab=seen_b}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l194 lab=VDDIO}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l195 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l196 lab=ok_mid}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 400 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l197 lab=arm_n}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l199 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 600 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l201 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l202 lab=VDDIO}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l203 lab=ok_b}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l204 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 800 0 0 {name=M47 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l205 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l207 lab=ok_b}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1000 0 0 {name=M48 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l209 lab=ok_b}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l210 lab=VDDIO}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l211 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l212 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1200 0 0 {name=M49 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l213 lab=ok_b}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l215 lab=VHV_OK}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l216 lab=VSS}
C {devices/capa.sym} 2800 1400 0 0 {name=C12 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 2800 1370 0 0 {name=l217 lab=VHV_OK}
C {devices/lab_pin.sym} 2800 1430 0 0 {name=l218 lab=VSS}
T {10 pF reference decoupling against the 5 kohm source} 2860 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1600 0 0 {name=C10 model=cap_mim_m3_1 W=32 L=32 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l219 lab=VREF}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l220 lab=VSS}
