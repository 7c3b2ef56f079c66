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
T {bottom plates (c1) on the phase side, 3% of C to substrate} 0 200 0 0 0.2 0.2 {}
T {1.4 pF keeps the ff_3v6_125 charge per event under 3.9 pC with the ss_2v7_m40 current above twice the load} 0 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 700 0 0 {name=CW11 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l85 lab=N1}
C {devices/lab_pin.sym} 600 730 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 900 700 0 0 {name=CW12 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 900 670 0 0 {name=l91 lab=N2}
C {devices/lab_pin.sym} 900 730 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 1200 700 0 0 {name=CW13 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l97 lab=N3}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 1500 700 0 0 {name=CW14 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l103 lab=N4}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 1800 700 0 0 {name=CW15 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l121 lab=N5}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 2100 700 0 0 {name=CW16 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l139 lab=N6}
C {devices/lab_pin.sym} 2100 730 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 2400 700 0 0 {name=CW17 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l157 lab=N7}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 2700 700 0 0 {name=CW18 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l175 lab=N8}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 3000 700 0 0 {name=CW19 value=4f m=1 device="wire load"}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l193 lab=N9}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l194 lab=VSS}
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
T {pump capacitors 1.4 pF per stage from 26.31 um cap_mim_m3_1 units: stage 1 one unit, stages 2 to 9 two units in series with two more} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l1001 lab=N1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l1002 lab=PHA}
C {devices/capa.sym} 380 300 0 0 {name=CB1 value=42f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 380 270 0 0 {name=l1003 lab=PHA}
C {devices/lab_pin.sym} 380 330 0 0 {name=l1004 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C2U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l1005 lab=N2}
C {devices/lab_pin.sym} 600 330 0 0 {name=l1006 lab=MID2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 300 0 0 {name=C2U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 0 {name=l1007 lab=N2}
C {devices/lab_pin.sym} 660 330 0 0 {name=l1008 lab=MID2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C2L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 0 {name=l1009 lab=MID2}
C {devices/lab_pin.sym} 600 480 0 0 {name=l1010 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 450 0 0 {name=C2L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 420 0 0 {name=l1011 lab=MID2}
C {devices/lab_pin.sym} 660 480 0 0 {name=l1012 lab=PHB}
C {devices/capa.sym} 720 300 0 0 {name=CB2U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 720 270 0 0 {name=l1013 lab=MID2}
C {devices/lab_pin.sym} 720 330 0 0 {name=l1014 lab=VSS}
C {devices/capa.sym} 720 450 0 0 {name=CB2L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 720 420 0 0 {name=l1015 lab=PHB}
C {devices/lab_pin.sym} 720 480 0 0 {name=l1016 lab=VSS}
C {sky130_fd_pr/diode.sym} 780 400 0 0 {name=DU2 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 0 {name=l1017 lab=N2}
C {devices/lab_pin.sym} 780 430 0 0 {name=l1018 lab=MID2}
C {sky130_fd_pr/diode.sym} 840 400 0 0 {name=DL2 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l1019 lab=MID2}
C {devices/lab_pin.sym} 840 430 0 0 {name=l1020 lab=PHB}
C {sky130_fd_pr/diode.sym} 780 600 0 0 {name=DWU2 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l1021 lab=N2}
C {devices/lab_pin.sym} 780 630 0 0 {name=l1022 lab=VSS}
C {sky130_fd_pr/diode.sym} 840 600 0 0 {name=DWL2 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l1023 lab=MID2}
C {devices/lab_pin.sym} 840 630 0 0 {name=l1024 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C3U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l1025 lab=N3}
C {devices/lab_pin.sym} 900 330 0 0 {name=l1026 lab=MID3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=C3U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 0 {name=l1027 lab=N3}
C {devices/lab_pin.sym} 960 330 0 0 {name=l1028 lab=MID3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=C3L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 420 0 0 {name=l1029 lab=MID3}
C {devices/lab_pin.sym} 900 480 0 0 {name=l1030 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 450 0 0 {name=C3L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 420 0 0 {name=l1031 lab=MID3}
C {devices/lab_pin.sym} 960 480 0 0 {name=l1032 lab=PHA}
C {devices/capa.sym} 1020 300 0 0 {name=CB3U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l1033 lab=MID3}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l1034 lab=VSS}
C {devices/capa.sym} 1020 450 0 0 {name=CB3L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l1035 lab=PHA}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l1036 lab=VSS}
C {sky130_fd_pr/diode.sym} 1080 400 0 0 {name=DU3 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l1037 lab=N3}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l1038 lab=MID3}
C {sky130_fd_pr/diode.sym} 1140 400 0 0 {name=DL3 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l1039 lab=MID3}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l1040 lab=PHA}
C {sky130_fd_pr/diode.sym} 1080 600 0 0 {name=DWU3 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l1041 lab=N3}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l1042 lab=VSS}
C {sky130_fd_pr/diode.sym} 1140 600 0 0 {name=DWL3 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l1043 lab=MID3}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l1044 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l1045 lab=N4}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l1046 lab=MID4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 300 0 0 {name=C4U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l1047 lab=N4}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l1048 lab=MID4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=C4L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l1049 lab=MID4}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l1050 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 450 0 0 {name=C4L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l1051 lab=MID4}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l1052 lab=PHB}
C {devices/capa.sym} 1320 300 0 0 {name=CB4U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l1053 lab=MID4}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l1054 lab=VSS}
C {devices/capa.sym} 1320 450 0 0 {name=CB4L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l1055 lab=PHB}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l1056 lab=VSS}
C {sky130_fd_pr/diode.sym} 1380 400 0 0 {name=DU4 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l1057 lab=N4}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l1058 lab=MID4}
C {sky130_fd_pr/diode.sym} 1440 400 0 0 {name=DL4 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l1059 lab=MID4}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l1060 lab=PHB}
C {sky130_fd_pr/diode.sym} 1380 600 0 0 {name=DWU4 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l1061 lab=N4}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l1062 lab=VSS}
C {sky130_fd_pr/diode.sym} 1440 600 0 0 {name=DWL4 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l1063 lab=MID4}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l1064 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C5U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l1065 lab=N5}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l1066 lab=MID5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=C5U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l1067 lab=N5}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l1068 lab=MID5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 450 0 0 {name=C5L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l1069 lab=MID5}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l1070 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 450 0 0 {name=C5L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 420 0 0 {name=l1071 lab=MID5}
C {devices/lab_pin.sym} 1560 480 0 0 {name=l1072 lab=PHA}
C {devices/capa.sym} 1620 300 0 0 {name=CB5U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l1073 lab=MID5}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l1074 lab=VSS}
C {devices/capa.sym} 1620 450 0 0 {name=CB5L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l1075 lab=PHA}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l1076 lab=VSS}
C {sky130_fd_pr/diode.sym} 1680 400 0 0 {name=DU5 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l1077 lab=N5}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l1078 lab=MID5}
C {sky130_fd_pr/diode.sym} 1740 400 0 0 {name=DL5 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l1079 lab=MID5}
C {devices/lab_pin.sym} 1740 430 0 0 {name=l1080 lab=PHA}
C {sky130_fd_pr/diode.sym} 1680 600 0 0 {name=DWU5 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l1081 lab=N5}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l1082 lab=VSS}
C {sky130_fd_pr/diode.sym} 1740 600 0 0 {name=DWL5 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l1083 lab=MID5}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l1084 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C6U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l1085 lab=N6}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l1086 lab=MID6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 300 0 0 {name=C6U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 270 0 0 {name=l1087 lab=N6}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l1088 lab=MID6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=C6L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l1089 lab=MID6}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l1090 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 450 0 0 {name=C6L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l1091 lab=MID6}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l1092 lab=PHB}
C {devices/capa.sym} 1920 300 0 0 {name=CB6U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l1093 lab=MID6}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l1094 lab=VSS}
C {devices/capa.sym} 1920 450 0 0 {name=CB6L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l1095 lab=PHB}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l1096 lab=VSS}
C {sky130_fd_pr/diode.sym} 1980 400 0 0 {name=DU6 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 1980 370 0 0 {name=l1097 lab=N6}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l1098 lab=MID6}
C {sky130_fd_pr/diode.sym} 2040 400 0 0 {name=DL6 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l1099 lab=MID6}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l1100 lab=PHB}
C {sky130_fd_pr/diode.sym} 1980 600 0 0 {name=DWU6 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l1101 lab=N6}
C {devices/lab_pin.sym} 1980 630 0 0 {name=l1102 lab=VSS}
C {sky130_fd_pr/diode.sym} 2040 600 0 0 {name=DWL6 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l1103 lab=MID6}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l1104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C7U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l1105 lab=N7}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l1106 lab=MID7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 300 0 0 {name=C7U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l1107 lab=N7}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l1108 lab=MID7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 450 0 0 {name=C7L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l1109 lab=MID7}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l1110 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 450 0 0 {name=C7L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 420 0 0 {name=l1111 lab=MID7}
C {devices/lab_pin.sym} 2160 480 0 0 {name=l1112 lab=PHA}
C {devices/capa.sym} 2220 300 0 0 {name=CB7U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l1113 lab=MID7}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l1114 lab=VSS}
C {devices/capa.sym} 2220 450 0 0 {name=CB7L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l1115 lab=PHA}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l1116 lab=VSS}
C {sky130_fd_pr/diode.sym} 2280 400 0 0 {name=DU7 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2280 370 0 0 {name=l1117 lab=N7}
C {devices/lab_pin.sym} 2280 430 0 0 {name=l1118 lab=MID7}
C {sky130_fd_pr/diode.sym} 2340 400 0 0 {name=DL7 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2340 370 0 0 {name=l1119 lab=MID7}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l1120 lab=PHA}
C {sky130_fd_pr/diode.sym} 2280 600 0 0 {name=DWU7 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2280 570 0 0 {name=l1121 lab=N7}
C {devices/lab_pin.sym} 2280 630 0 0 {name=l1122 lab=VSS}
C {sky130_fd_pr/diode.sym} 2340 600 0 0 {name=DWL7 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2340 570 0 0 {name=l1123 lab=MID7}
C {devices/lab_pin.sym} 2340 630 0 0 {name=l1124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C8U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l1125 lab=N8}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l1126 lab=MID8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 300 0 0 {name=C8U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 270 0 0 {name=l1127 lab=N8}
C {devices/lab_pin.sym} 2460 330 0 0 {name=l1128 lab=MID8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=C8L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 420 0 0 {name=l1129 lab=MID8}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l1130 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 450 0 0 {name=C8L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 420 0 0 {name=l1131 lab=MID8}
C {devices/lab_pin.sym} 2460 480 0 0 {name=l1132 lab=PHB}
C {devices/capa.sym} 2520 300 0 0 {name=CB8U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l1133 lab=MID8}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l1134 lab=VSS}
C {devices/capa.sym} 2520 450 0 0 {name=CB8L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2520 420 0 0 {name=l1135 lab=PHB}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l1136 lab=VSS}
C {sky130_fd_pr/diode.sym} 2580 400 0 0 {name=DU8 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2580 370 0 0 {name=l1137 lab=N8}
C {devices/lab_pin.sym} 2580 430 0 0 {name=l1138 lab=MID8}
C {sky130_fd_pr/diode.sym} 2640 400 0 0 {name=DL8 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2640 370 0 0 {name=l1139 lab=MID8}
C {devices/lab_pin.sym} 2640 430 0 0 {name=l1140 lab=PHB}
C {sky130_fd_pr/diode.sym} 2580 600 0 0 {name=DWU8 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2580 570 0 0 {name=l1141 lab=N8}
C {devices/lab_pin.sym} 2580 630 0 0 {name=l1142 lab=VSS}
C {sky130_fd_pr/diode.sym} 2640 600 0 0 {name=DWL8 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l1143 lab=MID8}
C {devices/lab_pin.sym} 2640 630 0 0 {name=l1144 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=C9U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l1145 lab=N9}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l1146 lab=MID9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 300 0 0 {name=C9U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 270 0 0 {name=l1147 lab=N9}
C {devices/lab_pin.sym} 2760 330 0 0 {name=l1148 lab=MID9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 450 0 0 {name=C9L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 420 0 0 {name=l1149 lab=MID9}
C {devices/lab_pin.sym} 2700 480 0 0 {name=l1150 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 450 0 0 {name=C9L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 420 0 0 {name=l1151 lab=MID9}
C {devices/lab_pin.sym} 2760 480 0 0 {name=l1152 lab=PHA}
C {devices/capa.sym} 2820 300 0 0 {name=CB9U value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l1153 lab=MID9}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l1154 lab=VSS}
C {devices/capa.sym} 2820 450 0 0 {name=CB9L value=84f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 2820 420 0 0 {name=l1155 lab=PHA}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l1156 lab=VSS}
C {sky130_fd_pr/diode.sym} 2880 400 0 0 {name=DU9 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2880 370 0 0 {name=l1157 lab=N9}
C {devices/lab_pin.sym} 2880 430 0 0 {name=l1158 lab=MID9}
C {sky130_fd_pr/diode.sym} 2940 400 0 0 {name=DL9 model=diode_pd2nw_05v5 area=1 perim=4 spiceprefix=X}
C {devices/lab_pin.sym} 2940 370 0 0 {name=l1159 lab=MID9}
C {devices/lab_pin.sym} 2940 430 0 0 {name=l1160 lab=PHA}
C {sky130_fd_pr/diode.sym} 2880 600 0 0 {name=DWU9 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l1161 lab=N9}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l1162 lab=VSS}
C {sky130_fd_pr/diode.sym} 2940 600 0 0 {name=DWL9 model=model__parasitic__diode_pd2nw area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 2940 570 0 0 {name=l1163 lab=MID9}
C {devices/lab_pin.sym} 2940 630 0 0 {name=l1164 lab=VSS}
T {middle nodes of the series pairs are held between the plates by two matched reverse-biased junctions} 1800 680 0 0 0.2 0.2 {}
