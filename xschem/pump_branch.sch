v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=PHA}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=PHB}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VIN}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}
T {pump diodes 20/0.5, each in its own n-well} 0 -200 0 0 0.2 0.2 {}
T {well 23 x 5.9 um around each diode} 0 -180 0 0 0.2 0.2 {}
T {well to substrate: the combined models carry the n-well diode as model__parasitic__diode_pd2nw, areas in um2 and um} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=WELL1}
C {sky130_fd_pr/diode.sym} 100 100 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l5 lab=WELL1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l6 lab=VSS}
C {devices/capa.sym} 180 100 0 0 {name=CW1 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 180 70 0 0 {name=l7 lab=WELL1}
C {devices/lab_pin.sym} 180 130 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=N2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=WELL2}
C {sky130_fd_pr/diode.sym} 400 100 0 0 {name=D2 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l13 lab=WELL2}
C {devices/lab_pin.sym} 400 130 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 480 100 0 0 {name=CW2 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 480 70 0 0 {name=l15 lab=WELL2}
C {devices/lab_pin.sym} 480 130 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=N3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=N3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=WELL3}
C {sky130_fd_pr/diode.sym} 700 100 0 0 {name=D3 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l21 lab=WELL3}
C {devices/lab_pin.sym} 700 130 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 780 100 0 0 {name=CW3 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 780 70 0 0 {name=l23 lab=WELL3}
C {devices/lab_pin.sym} 780 130 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=N3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=N4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=N4}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=WELL4}
C {sky130_fd_pr/diode.sym} 1000 100 0 0 {name=D4 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l29 lab=WELL4}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 1080 100 0 0 {name=CW4 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l31 lab=WELL4}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=N4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=N5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 lab=N5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=WELL5}
C {sky130_fd_pr/diode.sym} 1300 100 0 0 {name=D5 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l37 lab=WELL5}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 1380 100 0 0 {name=CW5 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l39 lab=WELL5}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l41 lab=N5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 lab=N6}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l43 lab=N6}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l44 lab=WELL6}
C {sky130_fd_pr/diode.sym} 1600 100 0 0 {name=D6 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l45 lab=WELL6}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 1680 100 0 0 {name=CW6 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l47 lab=WELL6}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M7 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l49 lab=N6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 lab=N7}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l51 lab=N7}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l52 lab=WELL7}
C {sky130_fd_pr/diode.sym} 1900 100 0 0 {name=D7 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l53 lab=WELL7}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 1980 100 0 0 {name=CW7 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l55 lab=WELL7}
C {devices/lab_pin.sym} 1980 130 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M8 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l57 lab=N7}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 lab=N8}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l59 lab=N8}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l60 lab=WELL8}
C {sky130_fd_pr/diode.sym} 2200 100 0 0 {name=D8 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l61 lab=WELL8}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 2280 100 0 0 {name=CW8 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l63 lab=WELL8}
C {devices/lab_pin.sym} 2280 130 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M9 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l65 lab=N8}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 lab=N9}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l67 lab=N9}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l68 lab=WELL9}
C {sky130_fd_pr/diode.sym} 2500 100 0 0 {name=D9 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l69 lab=WELL9}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 2580 100 0 0 {name=CW9 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 2580 70 0 0 {name=l71 lab=WELL9}
C {devices/lab_pin.sym} 2580 130 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=M10 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l73 lab=N9}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l74 lab=VOUT}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l75 lab=VOUT}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l76 lab=WELL10}
C {sky130_fd_pr/diode.sym} 2800 100 0 0 {name=D10 model=model__parasitic__diode_pd2nw area=136 perim=58 spiceprefix=X}
C {devices/lab_pin.sym} 2800 70 0 0 {name=l77 lab=WELL10}
C {devices/lab_pin.sym} 2800 130 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 2880 100 0 0 {name=CW10 value=1f m=1 device="wire load"}
C {devices/lab_pin.sym} 2880 70 0 0 {name=l79 lab=WELL10}
C {devices/lab_pin.sym} 2880 130 0 0 {name=l80 lab=VSS}
T {pump capacitors 1.4 pF, stages 5 to 9 as two 2.8 pF in series} 0 180 0 0 0.2 0.2 {}
T {bottom plates (c1) on the phase side, 3% of C to substrate} 0 200 0 0 0.2 0.2 {}
T {1.4 pF keeps the ff_3v6_125 charge per event under 3.9 pC with the ss_2v7_m40 current above twice the load} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l81 lab=N1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l82 lab=PHA}
C {devices/capa.sym} 380 300 0 0 {name=CB1 value=42f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 380 270 0 0 {name=l83 lab=PHA}
C {devices/lab_pin.sym} 380 330 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 600 700 0 0 {name=CW11 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l85 lab=N1}
C {devices/lab_pin.sym} 600 730 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l87 lab=N2}
C {devices/lab_pin.sym} 600 330 0 0 {name=l88 lab=PHB}
C {devices/capa.sym} 680 300 0 0 {name=CB2 value=42f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 680 270 0 0 {name=l89 lab=PHB}
C {devices/lab_pin.sym} 680 330 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 900 700 0 0 {name=CW12 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 900 670 0 0 {name=l91 lab=N2}
C {devices/lab_pin.sym} 900 730 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C3 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l93 lab=N3}
C {devices/lab_pin.sym} 900 330 0 0 {name=l94 lab=PHA}
C {devices/capa.sym} 980 300 0 0 {name=CB3 value=42f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 980 270 0 0 {name=l95 lab=PHA}
C {devices/lab_pin.sym} 980 330 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 1200 700 0 0 {name=CW13 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l97 lab=N3}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l99 lab=N4}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l100 lab=PHB}
C {devices/capa.sym} 1280 300 0 0 {name=CB4 value=42f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l101 lab=PHB}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 1500 700 0 0 {name=CW14 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l103 lab=N4}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C5A model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l105 lab=N5}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l106 lab=MID5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C5B model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l107 lab=MID5}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l108 lab=PHA}
C {devices/capa.sym} 1580 300 0 0 {name=CB5A value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l109 lab=MID5}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 1580 500 0 0 {name=CB5B value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l111 lab=PHA}
C {devices/lab_pin.sym} 1580 530 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/diode.sym} 1660 400 0 0 {name=DU5 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l113 lab=MID5}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l114 lab=N5}
C {sky130_fd_pr/diode.sym} 1720 400 0 0 {name=DL5 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l115 lab=PHA}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l116 lab=MID5}
C {sky130_fd_pr/diode.sym} 1660 600 0 0 {name=DWU5 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l118 lab=N5}
C {sky130_fd_pr/diode.sym} 1720 600 0 0 {name=DWL5 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l120 lab=MID5}
C {devices/capa.sym} 1800 700 0 0 {name=CW15 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l121 lab=N5}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C6A model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l123 lab=N6}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l124 lab=MID6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C6B model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l125 lab=MID6}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l126 lab=PHB}
C {devices/capa.sym} 1880 300 0 0 {name=CB6A value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1880 270 0 0 {name=l127 lab=MID6}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 1880 500 0 0 {name=CB6B value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1880 470 0 0 {name=l129 lab=PHB}
C {devices/lab_pin.sym} 1880 530 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/diode.sym} 1960 400 0 0 {name=DU6 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1960 430 0 0 {name=l131 lab=MID6}
C {devices/lab_pin.sym} 1960 370 0 0 {name=l132 lab=N6}
C {sky130_fd_pr/diode.sym} 2020 400 0 0 {name=DL6 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l133 lab=PHB}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l134 lab=MID6}
C {sky130_fd_pr/diode.sym} 1960 600 0 0 {name=DWU6 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1960 630 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1960 570 0 0 {name=l136 lab=N6}
C {sky130_fd_pr/diode.sym} 2020 600 0 0 {name=DWL6 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l138 lab=MID6}
C {devices/capa.sym} 2100 700 0 0 {name=CW16 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l139 lab=N6}
C {devices/lab_pin.sym} 2100 730 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C7A model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l141 lab=N7}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l142 lab=MID7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=C7B model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l143 lab=MID7}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l144 lab=PHA}
C {devices/capa.sym} 2180 300 0 0 {name=CB7A value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l145 lab=MID7}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 2180 500 0 0 {name=CB7B value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2180 470 0 0 {name=l147 lab=PHA}
C {devices/lab_pin.sym} 2180 530 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/diode.sym} 2260 400 0 0 {name=DU7 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2260 430 0 0 {name=l149 lab=MID7}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l150 lab=N7}
C {sky130_fd_pr/diode.sym} 2320 400 0 0 {name=DL7 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l151 lab=PHA}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l152 lab=MID7}
C {sky130_fd_pr/diode.sym} 2260 600 0 0 {name=DWU7 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2260 570 0 0 {name=l154 lab=N7}
C {sky130_fd_pr/diode.sym} 2320 600 0 0 {name=DWL7 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l156 lab=MID7}
C {devices/capa.sym} 2400 700 0 0 {name=CW17 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l157 lab=N7}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C8A model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l159 lab=N8}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l160 lab=MID8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=C8B model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l161 lab=MID8}
C {devices/lab_pin.sym} 2400 530 0 0 {name=l162 lab=PHB}
C {devices/capa.sym} 2480 300 0 0 {name=CB8A value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2480 270 0 0 {name=l163 lab=MID8}
C {devices/lab_pin.sym} 2480 330 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 2480 500 0 0 {name=CB8B value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2480 470 0 0 {name=l165 lab=PHB}
C {devices/lab_pin.sym} 2480 530 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/diode.sym} 2560 400 0 0 {name=DU8 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2560 430 0 0 {name=l167 lab=MID8}
C {devices/lab_pin.sym} 2560 370 0 0 {name=l168 lab=N8}
C {sky130_fd_pr/diode.sym} 2620 400 0 0 {name=DL8 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l169 lab=PHB}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l170 lab=MID8}
C {sky130_fd_pr/diode.sym} 2560 600 0 0 {name=DWU8 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2560 570 0 0 {name=l172 lab=N8}
C {sky130_fd_pr/diode.sym} 2620 600 0 0 {name=DWL8 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l174 lab=MID8}
C {devices/capa.sym} 2700 700 0 0 {name=CW18 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l175 lab=N8}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=C9A model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l177 lab=N9}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l178 lab=MID9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 500 0 0 {name=C9B model=cap_mim_m3_1 W=37.27 L=37.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l179 lab=MID9}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l180 lab=PHA}
C {devices/capa.sym} 2780 300 0 0 {name=CB9A value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2780 270 0 0 {name=l181 lab=MID9}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 2780 500 0 0 {name=CB9B value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2780 470 0 0 {name=l183 lab=PHA}
C {devices/lab_pin.sym} 2780 530 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/diode.sym} 2860 400 0 0 {name=DU9 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2860 430 0 0 {name=l185 lab=MID9}
C {devices/lab_pin.sym} 2860 370 0 0 {name=l186 lab=N9}
C {sky130_fd_pr/diode.sym} 2920 400 0 0 {name=DL9 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2920 430 0 0 {name=l187 lab=PHA}
C {devices/lab_pin.sym} 2920 370 0 0 {name=l188 lab=MID9}
C {sky130_fd_pr/diode.sym} 2860 600 0 0 {name=DWU9 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2860 630 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 2860 570 0 0 {name=l190 lab=N9}
C {sky130_fd_pr/diode.sym} 2920 600 0 0 {name=DWL9 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2920 630 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2920 570 0 0 {name=l192 lab=MID9}
C {devices/capa.sym} 3000 700 0 0 {name=CW19 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l193 lab=N9}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l194 lab=VSS}
T {middle nodes of the series pairs are held between the plates by two matched reverse-biased junctions} 1800 680 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 700 0 0 {name=CW20 value=25f m=1 device="wire load"}
C {devices/lab_pin.sym} -100 670 0 0 {name=l195 lab=PHA}
C {devices/lab_pin.sym} -100 730 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} -100 900 0 0 {name=CW21 value=25f m=1 device="wire load"}
C {devices/lab_pin.sym} -100 870 0 0 {name=l197 lab=PHB}
C {devices/lab_pin.sym} -100 930 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 0 900 0 0 {name=CW22 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 870 0 0 {name=l199 lab=VIN}
C {devices/lab_pin.sym} 0 930 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} 3000 900 0 0 {name=CW23 value=8f m=1 device="wire load"}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l201 lab=VOUT}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l202 lab=VSS}
