v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param window_scale=1 sample_scale=1}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=DEC}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=SAMPLE}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VDDIO}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {clock complement and dead-time delay} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDDIO}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDIO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=ck_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=ck_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
T {long channel into a MIM: mobility and overdrive offset each other over the corners} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M3 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 20 400 0 0 {name=l10 lab=VDDIO}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=VDDIO}
C {devices/lab_pin.sym} 20 430 0 0 {name=l12 lab=late_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M4 L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 20 600 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=late_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l16 lab=VSS}
T {window_scale scales the delay: the MIM is about half of the node, so its width moves 1.95 times as far} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C1 model=cap_mim_m3_1 W="'5 * (1.95 * window_scale - 0.95)'" L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l17 lab=late_b}
C {devices/lab_pin.sym} 0 830 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l19 lab=late_b}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l20 lab=VDDIO}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=VDDIO}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l22 lab=late}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l23 lab=late_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=late}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 0 1400 0 0 {name=C2 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l27 lab=ck_b}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 0 1600 0 0 {name=C3 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l29 lab=late}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l30 lab=VSS}
T {window w, low from each raw edge until late_b or late follows} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M7 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=CLK}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 lab=w}
C {devices/lab_pin.sym} 420 30 0 0 {name=l34 lab=wn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M8 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l35 lab=late_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=wn1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M9 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=ck_b}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 420 370 0 0 {name=l41 lab=w}
C {devices/lab_pin.sym} 420 430 0 0 {name=l42 lab=wn2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M10 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l43 lab=late}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=wn2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=M11 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l47 lab=CLK}
C {devices/lab_pin.sym} 420 800 0 0 {name=l48 lab=VDDIO}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=VDDIO}
C {devices/lab_pin.sym} 420 830 0 0 {name=l50 lab=wp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=M12 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l51 lab=late_b}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l52 lab=VDDIO}
C {devices/lab_pin.sym} 420 970 0 0 {name=l53 lab=VDDIO}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l54 lab=wp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=M13 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l55 lab=ck_b}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l56 lab=VDDIO}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l57 lab=wp1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l58 lab=w}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=M14 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l59 lab=late}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l60 lab=VDDIO}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l61 lab=wp1}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l62 lab=w}
T {wb clocks both latches and gates both phases} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=M15 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l63 lab=w}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l64 lab=VDDIO}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l65 lab=VDDIO}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l66 lab=wb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=M16 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l67 lab=w}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l69 lab=wb}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 400 2000 0 0 {name=C4 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l71 lab=w}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 400 2200 0 0 {name=C5 value=15f m=1 device="wire load"}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l73 lab=wb}
C {devices/lab_pin.sym} 400 2230 0 0 {name=l74 lab=VSS}
T {SAMPLE, late rise after w, falls with the raw edge} 860 -100 0 0 0.2 0.2 {}
T {weak long NMOS into a MIM sets about 6 ns after w rises, the PMOS resets it at once} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l75 lab=w}
C {devices/lab_pin.sym} 820 0 0 0 {name=l76 lab=VDDIO}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l77 lab=VDDIO}
C {devices/lab_pin.sym} 820 30 0 0 {name=l78 lab=sample_rc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M18 L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l79 lab=w}
C {devices/lab_pin.sym} 820 200 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 820 170 0 0 {name=l81 lab=sample_rc}
C {devices/lab_pin.sym} 820 230 0 0 {name=l82 lab=VSS}
T {sample_scale scales the delay: the MIM is about 65 % of the node, so its width moves 1.55 times as far} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C6 model=cap_mim_m3_1 W="'6 * (1.55 * sample_scale - 0.55)'" L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l83 lab=sample_rc}
C {devices/lab_pin.sym} 800 430 0 0 {name=l84 lab=VSS}
T {drives the comparator clock inverters and wiring} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=M19 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l85 lab=sample_rc}
C {devices/lab_pin.sym} 820 600 0 0 {name=l86 lab=VDDIO}
C {devices/lab_pin.sym} 820 570 0 0 {name=l87 lab=VDDIO}
C {devices/lab_pin.sym} 820 630 0 0 {name=l88 lab=SAMPLE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l89 lab=sample_rc}
C {devices/lab_pin.sym} 820 800 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 820 770 0 0 {name=l91 lab=SAMPLE}
C {devices/lab_pin.sym} 820 830 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 800 1000 0 0 {name=C7 value=30f m=1 device="wire load"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l93 lab=SAMPLE}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l94 lab=VSS}
T {fire latch, open while w is low, EN low clears it at once} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l95 lab=EN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 lab=VDDIO}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l97 lab=VDDIO}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l98 lab=en_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l99 lab=EN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l101 lab=en_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M23 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l103 lab=DEC}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l104 lab=VDDIO}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l105 lab=VDDIO}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l106 lab=fd1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l107 lab=en_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l108 lab=VDDIO}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l109 lab=fd1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l110 lab=fire_d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l111 lab=DEC}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=fire_d}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l115 lab=en_b}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l117 lab=fire_d}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l119 lab=wb}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l121 lab=fire_m}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l122 lab=fire_d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=M28 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l123 lab=w}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l124 lab=VDDIO}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l125 lab=fire_d}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l126 lab=fire_m}
T {fire_b drives the shared 12 um PMOS of the phase gates} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1600 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l127 lab=fire_m}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l128 lab=VDDIO}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l129 lab=VDDIO}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l130 lab=fire_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l131 lab=fire_m}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l133 lab=fire_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l135 lab=fire_b}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l136 lab=VDDIO}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l137 lab=VDDIO}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l138 lab=fk1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l139 lab=en_b}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l140 lab=VDDIO}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l141 lab=fk1}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l142 lab=fire_k}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l143 lab=fire_b}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l145 lab=fire_k}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2600 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l147 lab=en_b}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l149 lab=fire_k}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2800 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l151 lab=w}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l153 lab=fire_m}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l154 lab=fire_k}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=M36 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l155 lab=wb}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l156 lab=VDDIO}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l157 lab=fire_k}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l158 lab=fire_m}
C {devices/capa.sym} 1200 3200 0 0 {name=C8 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l159 lab=fire_m}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 1200 3400 0 0 {name=C9 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l161 lab=fire_b}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l162 lab=VSS}
T {phase select latch, open while w is low, sel high fires P1} 1660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l163 lab=wb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l165 lab=sel_m}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l166 lab=last_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l167 lab=w}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l168 lab=VDDIO}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l169 lab=last_b}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l170 lab=sel_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=M39 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l171 lab=sel_m}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l172 lab=VDDIO}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l173 lab=VDDIO}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l174 lab=sel_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M40 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l175 lab=sel_m}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l177 lab=sel_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=M41 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l179 lab=sel_b}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l180 lab=VDDIO}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l181 lab=VDDIO}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l182 lab=sel}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=M42 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l183 lab=sel_b}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l185 lab=sel}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l186 lab=sel_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l187 lab=w}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l189 lab=sel_m}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l190 lab=sel}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1400 0 0 {name=M44 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l191 lab=wb}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l192 lab=VDDIO}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l193 lab=sel}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l194 lab=sel_m}
C {devices/capa.sym} 1600 1600 0 0 {name=C10 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l195 lab=sel_m}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 1600 1800 0 0 {name=C11 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l197 lab=sel_b}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 1600 2000 0 0 {name=C12 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l199 lab=sel}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l200 lab=VSS}
T {last fired phase: P1 sets, P2 or EN low clears} 2060 -100 0 0 0.2 0.2 {}
T {L 1 um keeps last_b from moving before the select latch has closed} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M45 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l201 lab=P2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l202 lab=VDDIO}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l203 lab=VDDIO}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l204 lab=lp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=M46 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l205 lab=en_b}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l206 lab=VDDIO}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l207 lab=lp1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l208 lab=lp2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=M47 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l209 lab=last_b}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l210 lab=VDDIO}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l211 lab=lp2}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l212 lab=last}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=M48 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l213 lab=P2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l215 lab=last}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=M49 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l217 lab=en_b}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l219 lab=last}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1000 0 0 {name=M50 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l221 lab=last_b}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l223 lab=last}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M51 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l225 lab=P1}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l226 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l227 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l228 lab=lp3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1400 0 0 {name=M52 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l229 lab=last}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l230 lab=VDDIO}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l231 lab=lp3}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l232 lab=last_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1600 0 0 {name=M53 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l233 lab=P1}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l235 lab=last_b}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1800 0 0 {name=M54 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l237 lab=last}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l239 lab=last_b}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 2000 2000 0 0 {name=C13 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l241 lab=last}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l242 lab=VSS}
C {devices/capa.sym} 2000 2200 0 0 {name=C14 value=3f m=1 device="wire load"}
C {devices/lab_pin.sym} 2000 2170 0 0 {name=l243 lab=last_b}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=l244 lab=VSS}
T {phase gates, P1 = w fire sel, P2 = w fire sel_b} 2460 -100 0 0 0.2 0.2 {}
T {wb and fire_b PMOS shared by both gates, sel decides which output they pull up} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M55 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l245 lab=wb}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l246 lab=VDDIO}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l247 lab=VDDIO}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l248 lab=gp1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 200 0 0 {name=M56 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l249 lab=fire_b}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l250 lab=VDDIO}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l251 lab=gp1}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l252 lab=gp2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 400 0 0 {name=M57 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l253 lab=sel_b}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l254 lab=VDDIO}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l255 lab=gp2}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l256 lab=P1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=M58 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l257 lab=sel}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l258 lab=VDDIO}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l259 lab=gp2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l260 lab=P2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 800 0 0 {name=M59 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l261 lab=wb}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l263 lab=P1}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1000 0 0 {name=M60 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l265 lab=fire_b}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l267 lab=P1}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M61 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l269 lab=sel_b}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l271 lab=P1}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1400 0 0 {name=M62 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l273 lab=wb}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l275 lab=P2}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1600 0 0 {name=M63 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l277 lab=fire_b}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l279 lab=P2}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1800 0 0 {name=M64 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l281 lab=sel}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l283 lab=P2}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l284 lab=VSS}
C {devices/capa.sym} 2400 2000 0 0 {name=C15 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 1970 0 0 {name=l285 lab=P1}
C {devices/lab_pin.sym} 2400 2030 0 0 {name=l286 lab=VSS}
C {devices/capa.sym} 2400 2200 0 0 {name=C16 value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 2170 0 0 {name=l287 lab=P2}
C {devices/lab_pin.sym} 2400 2230 0 0 {name=l288 lab=VSS}
T {EN low forces sel high, so P1 comes first also without a clock} 1660 2140 0 0 0.2 0.2 {}
T {series pair at twice the width keeps the fall of sel} 1660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2200 0 0 {name=M65 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l289 lab=EN}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l291 lab=sel_n}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=M66 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l293 lab=EN}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l294 lab=VDDIO}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l295 lab=VDDIO}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l296 lab=sel}
