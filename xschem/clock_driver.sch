v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=DEC}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=PH1}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=PH2}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=SAMPLE}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VDDIO}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {clock input, both polarities for the window and sample muxes} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDDIO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ck_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=ck_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=ck_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l10 lab=VDDIO}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=ck_raw}
C {devices/lab_pin.sym} 20 370 0 0 {name=l12 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=ck_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=ck_raw}
C {devices/lab_pin.sym} 20 630 0 0 {name=l16 lab=VSS}
C {devices/capa.sym} 0 800 0 0 {name=C1 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l17 lab=ck_raw}
C {devices/lab_pin.sym} 0 830 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 0 1000 0 0 {name=C2 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l19 lab=ck_b}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l20 lab=VSS}
T {dead-time delay, poly and MIM, low R and C at the slow corner offset the slow gates} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 0 0 0 {name=R1 L=2.2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=ck_raw}
C {devices/lab_pin.sym} 400 30 0 0 {name=l22 lab=late_rc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l24 lab=late_rc}
C {devices/lab_pin.sym} 400 230 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=late_rc}
C {devices/lab_pin.sym} 420 400 0 0 {name=l27 lab=VDDIO}
C {devices/lab_pin.sym} 420 430 0 0 {name=l28 lab=late_b}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=late_rc}
C {devices/lab_pin.sym} 420 600 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l32 lab=late_b}
C {devices/lab_pin.sym} 420 630 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l34 lab=late_b}
C {devices/lab_pin.sym} 420 800 0 0 {name=l35 lab=VDDIO}
C {devices/lab_pin.sym} 420 830 0 0 {name=l36 lab=late}
C {devices/lab_pin.sym} 420 770 0 0 {name=l37 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l38 lab=late_b}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l40 lab=late}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l41 lab=VSS}
T {slot window, low from each raw edge until the late copy follows} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=late_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l44 lab=window}
C {devices/lab_pin.sym} 820 30 0 0 {name=l45 lab=ck_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=late}
C {devices/lab_pin.sym} 820 200 0 0 {name=l47 lab=VDDIO}
C {devices/lab_pin.sym} 820 230 0 0 {name=l48 lab=window}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=ck_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 lab=late}
C {devices/lab_pin.sym} 820 400 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 370 0 0 {name=l52 lab=window}
C {devices/lab_pin.sym} 820 430 0 0 {name=l53 lab=ck_raw}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=late_b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l55 lab=VDDIO}
C {devices/lab_pin.sym} 820 630 0 0 {name=l56 lab=window}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=ck_raw}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=M13 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 lab=window}
C {devices/lab_pin.sym} 820 800 0 0 {name=l59 lab=VDDIO}
C {devices/lab_pin.sym} 820 830 0 0 {name=l60 lab=pclk}
C {devices/lab_pin.sym} 820 770 0 0 {name=l61 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l62 lab=window}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 820 970 0 0 {name=l64 lab=pclk}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l66 lab=pclk}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l67 lab=VDDIO}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l68 lab=slot}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l69 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1400 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l70 lab=pclk}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l72 lab=slot}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l73 lab=VSS}
C {devices/capa.sym} 800 1600 0 0 {name=C4 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l74 lab=window}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l75 lab=VSS}
C {devices/capa.sym} 800 1800 0 0 {name=C5 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l76 lab=pclk}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l77 lab=VSS}
T {sample delay, about 10 ns of poly and MIM} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=R2 L=17 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l78 lab=ck_raw}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l79 lab=smp_rc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l81 lab=smp_rc}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l83 lab=smp_rc}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDDIO}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l85 lab=smp_late_b}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l86 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l87 lab=smp_rc}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 lab=smp_late_b}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l91 lab=smp_late_b}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l92 lab=VDDIO}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l93 lab=smp_late}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l94 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l95 lab=smp_late_b}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l97 lab=smp_late}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l98 lab=VSS}
T {SAMPLE high from the late copy until the next raw edge} 1660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l99 lab=smp_late_b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l101 lab=sample_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l102 lab=ck_raw}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l103 lab=smp_late}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l104 lab=VDDIO}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l105 lab=sample_b}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l106 lab=ck_raw}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l107 lab=smp_late}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l109 lab=sample_b}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l110 lab=ck_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l111 lab=smp_late_b}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l112 lab=VDDIO}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l113 lab=sample_b}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l114 lab=ck_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=M25 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l115 lab=sample_b}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l116 lab=VDDIO}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l117 lab=SAMPLE}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l118 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l119 lab=sample_b}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l121 lab=SAMPLE}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 1600 1200 0 0 {name=C7 value=30f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l123 lab=SAMPLE}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l124 lab=VSS}
T {next select, low to fire, PH1 after PH2 and PH2 after PH1} 2060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l125 lab=DEC}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l126 lab=VDDIO}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l127 lab=dec_b}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l128 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l129 lab=DEC}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l131 lab=dec_b}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=M29 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l133 lab=EN}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l134 lab=VDDIO}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l135 lab=sel1_next_b}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l136 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l137 lab=dec_b}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l138 lab=VDDIO}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l139 lab=sel1_next_b}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l140 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l141 lab=last_b}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l142 lab=VDDIO}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l143 lab=sel1_next_b}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l144 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1000 0 0 {name=M32 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l145 lab=EN}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l147 lab=sel1_next_b}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l148 lab=sel1_next_b_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M33 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l149 lab=dec_b}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l151 lab=sel1_next_b_n1}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l152 lab=sel1_next_b_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1400 0 0 {name=M34 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l153 lab=last_b}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l155 lab=sel1_next_b_n2}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1600 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l157 lab=EN}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l158 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l159 lab=sel2_next_b}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l160 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=M36 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l161 lab=dec_b}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l162 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l163 lab=sel2_next_b}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l164 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l165 lab=last}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l166 lab=VDDIO}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l167 lab=sel2_next_b}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l168 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=M38 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l169 lab=EN}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l171 lab=sel2_next_b}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l172 lab=sel2_next_b_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=M39 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l173 lab=dec_b}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l175 lab=sel2_next_b_n1}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l176 lab=sel2_next_b_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 600 0 0 {name=M40 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l177 lab=last}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l179 lab=sel2_next_b_n2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l180 lab=VSS}
T {select latches, open only in the window, set off while EN is low; dynamic, they hold for one slot} 2860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l181 lab=pclk}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l183 lab=sel1_b}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l184 lab=sel1_next_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 200 0 0 {name=M42 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l185 lab=slot}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l186 lab=VDDIO}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l187 lab=sel1_b}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l188 lab=sel1_next_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 400 0 0 {name=M43 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l189 lab=EN}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l190 lab=VDDIO}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l191 lab=sel1_b}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l192 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 600 0 0 {name=M44 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l193 lab=pclk}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l195 lab=sel2_b}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l196 lab=sel2_next_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 800 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l197 lab=slot}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l198 lab=VDDIO}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l199 lab=sel2_b}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l200 lab=sel2_next_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1000 0 0 {name=M46 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l201 lab=EN}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l202 lab=VDDIO}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l203 lab=sel2_b}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l204 lab=VDDIO}
C {devices/capa.sym} 2800 1200 0 0 {name=C8 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l205 lab=sel1_b}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 2800 1400 0 0 {name=C9 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 2800 1370 0 0 {name=l207 lab=sel2_b}
C {devices/lab_pin.sym} 2800 1430 0 0 {name=l208 lab=VSS}
T {last fired phase, written by the gated phases, cleared while EN is low; the long-channel keeper lets the write devices win} 3260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=M47 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l209 lab=last}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l210 lab=VDDIO}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l211 lab=last_b}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l212 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 200 0 0 {name=M48 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l213 lab=last}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l215 lab=last_b}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 400 0 0 {name=M49 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l217 lab=last_b}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l218 lab=VDDIO}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l219 lab=last}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l220 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 600 0 0 {name=M50 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l221 lab=last_b}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l223 lab=last}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 800 0 0 {name=M51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l225 lab=ph1_g}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l227 lab=last_b}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1000 0 0 {name=M52 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l229 lab=ph2_a}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l230 lab=VDDIO}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l231 lab=last_b}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l232 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1200 0 0 {name=M53 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l233 lab=EN}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l234 lab=VDDIO}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l235 lab=last_b}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l236 lab=VDDIO}
T {PH1 gate and two-step driver for 18.5 pF} 3660 -100 0 0 0.2 0.2 {}
T {select PMOS on the rail side: its source and drain stay at VDDIO, so the 24 um gate cannot kick the floating select node} 3660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M54 L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l237 lab=sel1_b}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l238 lab=VDDIO}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l239 lab=ph1_g_p}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l240 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 200 0 0 {name=M55 L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l241 lab=pclk}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l242 lab=VDDIO}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l243 lab=ph1_g}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l244 lab=ph1_g_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 400 0 0 {name=M56 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l245 lab=pclk}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 3620 370 0 0 {name=l247 lab=ph1_g}
C {devices/lab_pin.sym} 3620 430 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 600 0 0 {name=M57 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l249 lab=sel1_b}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l251 lab=ph1_g}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 800 0 0 {name=M58 L=0.5 W=52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l253 lab=ph1_g}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l254 lab=VDDIO}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l255 lab=ph1_a}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l256 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1000 0 0 {name=M59 L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l257 lab=ph1_g}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 3620 970 0 0 {name=l259 lab=ph1_a}
C {devices/lab_pin.sym} 3620 1030 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1200 0 0 {name=M60 L=0.5 W=260 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l261 lab=ph1_a}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l262 lab=VDDIO}
C {devices/lab_pin.sym} 3620 1230 0 0 {name=l263 lab=PH1}
C {devices/lab_pin.sym} 3620 1170 0 0 {name=l264 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1400 0 0 {name=M61 L=0.5 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l265 lab=ph1_a}
C {devices/lab_pin.sym} 3620 1400 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 3620 1370 0 0 {name=l267 lab=PH1}
C {devices/lab_pin.sym} 3620 1430 0 0 {name=l268 lab=VSS}
C {devices/capa.sym} 3600 1600 0 0 {name=C10 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 3600 1570 0 0 {name=l269 lab=ph1_g}
C {devices/lab_pin.sym} 3600 1630 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 3600 1800 0 0 {name=C11 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 3600 1770 0 0 {name=l271 lab=ph1_a}
C {devices/lab_pin.sym} 3600 1830 0 0 {name=l272 lab=VSS}
C {devices/capa.sym} 4000 0 0 0 {name=C12 value=100f m=1 device="wire load"}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l273 lab=PH1}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l274 lab=VSS}
T {PH2 gate and two-step driver for 18.5 pF} 4460 -100 0 0 0.2 0.2 {}
T {select PMOS on the rail side, as for PH1} 4460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 0 0 0 {name=M62 L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l275 lab=sel2_b}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l276 lab=VDDIO}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l277 lab=ph2_g_p}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l278 lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 200 0 0 {name=M63 L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l279 lab=pclk}
C {devices/lab_pin.sym} 4420 200 0 0 {name=l280 lab=VDDIO}
C {devices/lab_pin.sym} 4420 230 0 0 {name=l281 lab=ph2_g}
C {devices/lab_pin.sym} 4420 170 0 0 {name=l282 lab=ph2_g_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 400 0 0 {name=M64 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l283 lab=pclk}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l285 lab=ph2_g}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 600 0 0 {name=M65 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l287 lab=sel2_b}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l288 lab=VSS}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l289 lab=ph2_g}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 800 0 0 {name=M66 L=0.5 W=52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l291 lab=ph2_g}
C {devices/lab_pin.sym} 4420 800 0 0 {name=l292 lab=VDDIO}
C {devices/lab_pin.sym} 4420 830 0 0 {name=l293 lab=ph2_a}
C {devices/lab_pin.sym} 4420 770 0 0 {name=l294 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 1000 0 0 {name=M67 L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1000 0 0 {name=l295 lab=ph2_g}
C {devices/lab_pin.sym} 4420 1000 0 0 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 4420 970 0 0 {name=l297 lab=ph2_a}
C {devices/lab_pin.sym} 4420 1030 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 1200 0 0 {name=M68 L=0.5 W=260 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l299 lab=ph2_a}
C {devices/lab_pin.sym} 4420 1200 0 0 {name=l300 lab=VDDIO}
C {devices/lab_pin.sym} 4420 1230 0 0 {name=l301 lab=PH2}
C {devices/lab_pin.sym} 4420 1170 0 0 {name=l302 lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 1400 0 0 {name=M69 L=0.5 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1400 0 0 {name=l303 lab=ph2_a}
C {devices/lab_pin.sym} 4420 1400 0 0 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 4420 1370 0 0 {name=l305 lab=PH2}
C {devices/lab_pin.sym} 4420 1430 0 0 {name=l306 lab=VSS}
C {devices/capa.sym} 4400 1600 0 0 {name=C13 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 4400 1570 0 0 {name=l307 lab=ph2_g}
C {devices/lab_pin.sym} 4400 1630 0 0 {name=l308 lab=VSS}
C {devices/capa.sym} 4400 1800 0 0 {name=C14 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 4400 1770 0 0 {name=l309 lab=ph2_a}
C {devices/lab_pin.sym} 4400 1830 0 0 {name=l310 lab=VSS}
C {devices/capa.sym} 4800 0 0 0 {name=C15 value=100f m=1 device="wire load"}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l311 lab=PH2}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l312 lab=VSS}
