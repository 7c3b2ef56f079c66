v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=PHA}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=PHB}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=VIN}
C {devices/opin.sym} -400 -1080 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -400 -1040 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -400 -1000 0 0 {name=p6 lab=WELL1}
C {devices/iopin.sym} -400 -960 0 0 {name=p7 lab=WELL2}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=WELL3}
C {devices/iopin.sym} -400 -880 0 0 {name=p9 lab=WELL4}
C {devices/iopin.sym} -400 -840 0 0 {name=p10 lab=WELL5}
C {devices/iopin.sym} -400 -800 0 0 {name=p11 lab=WELL6}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=WELL7}
C {devices/iopin.sym} -400 -720 0 0 {name=p13 lab=WELL8}
C {devices/iopin.sym} -400 -680 0 0 {name=p14 lab=WELL9}
C {devices/iopin.sym} -400 -640 0 0 {name=p15 lab=WELL10}
C {devices/iopin.sym} -400 -600 0 0 {name=p16 lab=N1}
C {devices/iopin.sym} -400 -560 0 0 {name=p17 lab=N2}
C {devices/iopin.sym} -400 -520 0 0 {name=p18 lab=N3}
C {devices/iopin.sym} -400 -480 0 0 {name=p19 lab=N4}
C {devices/iopin.sym} -400 -440 0 0 {name=p20 lab=N5}
C {devices/iopin.sym} -400 -400 0 0 {name=p21 lab=N6}
C {devices/iopin.sym} -400 -360 0 0 {name=p22 lab=N7}
C {devices/iopin.sym} -400 -320 0 0 {name=p23 lab=N8}
C {devices/iopin.sym} -400 -280 0 0 {name=p24 lab=N9}
C {devices/iopin.sym} -400 -240 0 0 {name=p25 lab=MID2}
C {devices/iopin.sym} -400 -200 0 0 {name=p26 lab=MID3}
C {devices/iopin.sym} -400 -160 0 0 {name=p27 lab=MID4}
C {devices/iopin.sym} -400 -120 0 0 {name=p28 lab=MID5}
C {devices/iopin.sym} -400 -80 0 0 {name=p29 lab=MID6}
C {devices/iopin.sym} -400 -40 0 0 {name=p30 lab=MID7}
C {devices/iopin.sym} -400 0 0 0 {name=p31 lab=MID8}
C {devices/iopin.sym} -400 40 0 0 {name=p32 lab=MID9}
C {devices/iopin.sym} -400 80 0 0 {name=p33 lab=LW2}
C {devices/iopin.sym} -400 120 0 0 {name=p34 lab=LW3}
C {devices/iopin.sym} -400 160 0 0 {name=p35 lab=LW4}
C {devices/iopin.sym} -400 200 0 0 {name=p36 lab=LW5}
C {devices/iopin.sym} -400 240 0 0 {name=p37 lab=LW6}
C {devices/iopin.sym} -400 280 0 0 {name=p38 lab=LW7}
C {devices/iopin.sym} -400 320 0 0 {name=p39 lab=LW8}
C {devices/iopin.sym} -400 360 0 0 {name=p40 lab=LW9}
C {devices/iopin.sym} -400 400 0 0 {name=p41 lab=UW2}
C {devices/iopin.sym} -400 440 0 0 {name=p42 lab=UW3}
C {devices/iopin.sym} -400 480 0 0 {name=p43 lab=UW4}
C {devices/iopin.sym} -400 520 0 0 {name=p44 lab=UW5}
C {devices/iopin.sym} -400 560 0 0 {name=p45 lab=UW6}
C {devices/iopin.sym} -400 600 0 0 {name=p46 lab=UW7}
C {devices/iopin.sym} -400 640 0 0 {name=p47 lab=UW8}
C {devices/iopin.sym} -400 680 0 0 {name=p48 lab=UW9}
T {pump diodes pfet_g5v0d10v5 20/0.5, each in its own floating n-well WELLk, brought out as a port} 0 -300 0 0 0.2 0.2 {}
T {the n-well-to-substrate diodes, the bottom-plate and the wire estimates sit one level up (hoylift.spice, benches)} 0 -280 0 0 0.2 0.2 {}
T {pump capacitors 1.4 pF per stage from 26.31 um cap_mim_m3_1 units: stage 1 one unit, stages 2 to 9 two units in series with two more} 0 -260 0 0 0.2 0.2 {}
T {middle node MIDk of each pair held at half the pair's voltage by two equal stacks of diode-connected pfet_g5v0d10v5 (0.42 um wide)} 0 -240 0 0 0.2 0.2 {}
T {upper stack from Nk to MIDk in a floating well UWk, lower stack from MIDk to the phase in a floating well LWk, both brought out as ports} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=WELL1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=N2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=WELL2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=N2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=N3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=N3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=WELL3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=N3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=N4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=N4}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=WELL4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=N4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=N5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=N5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=WELL5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=N5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=N6}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=N6}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=WELL6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M7 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=N6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=N7}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=N7}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=WELL7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M8 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=N7}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=N8}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=N8}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=WELL8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M9 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=N8}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=N9}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=N9}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=WELL9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=M10 L=0.5 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 lab=N9}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=VOUT}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 lab=VOUT}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=WELL10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l41 lab=N1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l42 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C2U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l43 lab=N2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l44 lab=MID2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 300 0 0 {name=C2U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l45 lab=N2}
C {devices/lab_pin.sym} 380 330 0 0 {name=l46 lab=MID2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=C2L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 420 0 0 {name=l47 lab=MID2}
C {devices/lab_pin.sym} 300 480 0 0 {name=l48 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 450 0 0 {name=C2L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 420 0 0 {name=l49 lab=MID2}
C {devices/lab_pin.sym} 380 480 0 0 {name=l50 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C3U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l51 lab=N3}
C {devices/lab_pin.sym} 600 330 0 0 {name=l52 lab=MID3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 300 0 0 {name=C3U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 0 {name=l53 lab=N3}
C {devices/lab_pin.sym} 680 330 0 0 {name=l54 lab=MID3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C3L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 0 {name=l55 lab=MID3}
C {devices/lab_pin.sym} 600 480 0 0 {name=l56 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 450 0 0 {name=C3L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 420 0 0 {name=l57 lab=MID3}
C {devices/lab_pin.sym} 680 480 0 0 {name=l58 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C4U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l59 lab=N4}
C {devices/lab_pin.sym} 900 330 0 0 {name=l60 lab=MID4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 300 0 0 {name=C4U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l61 lab=N4}
C {devices/lab_pin.sym} 980 330 0 0 {name=l62 lab=MID4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=C4L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 420 0 0 {name=l63 lab=MID4}
C {devices/lab_pin.sym} 900 480 0 0 {name=l64 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 450 0 0 {name=C4L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 420 0 0 {name=l65 lab=MID4}
C {devices/lab_pin.sym} 980 480 0 0 {name=l66 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C5U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l67 lab=N5}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l68 lab=MID5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 300 0 0 {name=C5U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l69 lab=N5}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l70 lab=MID5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=C5L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l71 lab=MID5}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l72 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 450 0 0 {name=C5L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l73 lab=MID5}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l74 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C6U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l75 lab=N6}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l76 lab=MID6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 300 0 0 {name=C6U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l77 lab=N6}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l78 lab=MID6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 450 0 0 {name=C6L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l79 lab=MID6}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l80 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 450 0 0 {name=C6L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l81 lab=MID6}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l82 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C7U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l83 lab=N7}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l84 lab=MID7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 300 0 0 {name=C7U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 270 0 0 {name=l85 lab=N7}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l86 lab=MID7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=C7L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l87 lab=MID7}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l88 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 450 0 0 {name=C7L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 420 0 0 {name=l89 lab=MID7}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l90 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C8U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l91 lab=N8}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l92 lab=MID8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 300 0 0 {name=C8U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l93 lab=N8}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l94 lab=MID8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 450 0 0 {name=C8L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l95 lab=MID8}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l96 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 450 0 0 {name=C8L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l97 lab=MID8}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l98 lab=PHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C9U1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l99 lab=N9}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l100 lab=MID9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 300 0 0 {name=C9U2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 270 0 0 {name=l101 lab=N9}
C {devices/lab_pin.sym} 2480 330 0 0 {name=l102 lab=MID9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=C9L1 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 420 0 0 {name=l103 lab=MID9}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l104 lab=PHA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 450 0 0 {name=C9L2 model=cap_mim_m3_1 W=26.31 L=26.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 420 0 0 {name=l105 lab=MID9}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l106 lab=PHA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 650 0 0 {name=MU2_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 0 {name=l107 lab=N2}
C {devices/lab_pin.sym} 280 650 0 0 {name=l108 lab=u2_1}
C {devices/lab_pin.sym} 320 680 0 0 {name=l109 lab=u2_1}
C {devices/lab_pin.sym} 320 650 0 0 {name=l110 lab=UW2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 750 0 0 {name=MU2_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l111 lab=u2_1}
C {devices/lab_pin.sym} 280 750 0 0 {name=l112 lab=MID2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l113 lab=MID2}
C {devices/lab_pin.sym} 320 750 0 0 {name=l114 lab=UW2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 950 0 0 {name=ML2_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 0 {name=l115 lab=MID2}
C {devices/lab_pin.sym} 280 950 0 0 {name=l116 lab=l2_1}
C {devices/lab_pin.sym} 320 980 0 0 {name=l117 lab=l2_1}
C {devices/lab_pin.sym} 320 950 0 0 {name=l118 lab=LW2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1050 0 0 {name=ML2_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l119 lab=l2_1}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l120 lab=PHB}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l121 lab=PHB}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l122 lab=LW2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 650 0 0 {name=MU3_1 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l123 lab=N3}
C {devices/lab_pin.sym} 580 650 0 0 {name=l124 lab=u3_1}
C {devices/lab_pin.sym} 620 680 0 0 {name=l125 lab=u3_1}
C {devices/lab_pin.sym} 620 650 0 0 {name=l126 lab=UW3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 750 0 0 {name=MU3_2 L=4.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l127 lab=u3_1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l128 lab=MID3}
C {devices/lab_pin.sym} 620 780 0 0 {name=l129 lab=MID3}
C {devices/lab_pin.sym} 620 750 0 0 {name=l130 lab=UW3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 950 0 0 {name=ML3_1 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 0 {name=l131 lab=MID3}
C {devices/lab_pin.sym} 580 950 0 0 {name=l132 lab=l3_1}
C {devices/lab_pin.sym} 620 980 0 0 {name=l133 lab=l3_1}
C {devices/lab_pin.sym} 620 950 0 0 {name=l134 lab=LW3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1050 0 0 {name=ML3_2 L=4.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l135 lab=l3_1}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l136 lab=PHA}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l137 lab=PHA}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l138 lab=LW3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 650 0 0 {name=MU4_1 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 0 {name=l139 lab=N4}
C {devices/lab_pin.sym} 880 650 0 0 {name=l140 lab=u4_1}
C {devices/lab_pin.sym} 920 680 0 0 {name=l141 lab=u4_1}
C {devices/lab_pin.sym} 920 650 0 0 {name=l142 lab=UW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 750 0 0 {name=MU4_2 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l143 lab=u4_1}
C {devices/lab_pin.sym} 880 750 0 0 {name=l144 lab=u4_2}
C {devices/lab_pin.sym} 920 780 0 0 {name=l145 lab=u4_2}
C {devices/lab_pin.sym} 920 750 0 0 {name=l146 lab=UW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 850 0 0 {name=MU4_3 L=0.75 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l147 lab=u4_2}
C {devices/lab_pin.sym} 880 850 0 0 {name=l148 lab=MID4}
C {devices/lab_pin.sym} 920 880 0 0 {name=l149 lab=MID4}
C {devices/lab_pin.sym} 920 850 0 0 {name=l150 lab=UW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1050 0 0 {name=ML4_1 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l151 lab=MID4}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l152 lab=l4_1}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l153 lab=l4_1}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l154 lab=LW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1150 0 0 {name=ML4_2 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l155 lab=l4_1}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l156 lab=l4_2}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l157 lab=l4_2}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l158 lab=LW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1250 0 0 {name=ML4_3 L=0.75 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l159 lab=l4_2}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l160 lab=PHB}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l161 lab=PHB}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l162 lab=LW4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 650 0 0 {name=MU5_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l163 lab=N5}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l164 lab=u5_1}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l165 lab=u5_1}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l166 lab=UW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=MU5_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l167 lab=u5_1}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l168 lab=u5_2}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l169 lab=u5_2}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l170 lab=UW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 850 0 0 {name=MU5_3 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l171 lab=u5_2}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l172 lab=MID5}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l173 lab=MID5}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l174 lab=UW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1050 0 0 {name=ML5_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l175 lab=MID5}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l176 lab=l5_1}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l177 lab=l5_1}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l178 lab=LW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1150 0 0 {name=ML5_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l179 lab=l5_1}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l180 lab=l5_2}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l181 lab=l5_2}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l182 lab=LW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1250 0 0 {name=ML5_3 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l183 lab=l5_2}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l184 lab=PHA}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l185 lab=PHA}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l186 lab=LW5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 650 0 0 {name=MU6_1 L=2.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l187 lab=N6}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l188 lab=u6_1}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l189 lab=u6_1}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l190 lab=UW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 750 0 0 {name=MU6_2 L=2.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l191 lab=u6_1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l192 lab=u6_2}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l193 lab=u6_2}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l194 lab=UW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 850 0 0 {name=MU6_3 L=2.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l195 lab=u6_2}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l196 lab=MID6}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l197 lab=MID6}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l198 lab=UW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1050 0 0 {name=ML6_1 L=2.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l199 lab=MID6}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l200 lab=l6_1}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l201 lab=l6_1}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l202 lab=LW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1150 0 0 {name=ML6_2 L=2.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1120 0 0 {name=l203 lab=l6_1}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l204 lab=l6_2}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=l205 lab=l6_2}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l206 lab=LW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1250 0 0 {name=ML6_3 L=2.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l207 lab=l6_2}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l208 lab=PHB}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l209 lab=PHB}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l210 lab=LW6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 650 0 0 {name=MU7_1 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l211 lab=N7}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l212 lab=u7_1}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l213 lab=u7_1}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l214 lab=UW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 750 0 0 {name=MU7_2 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l215 lab=u7_1}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l216 lab=u7_2}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l217 lab=u7_2}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l218 lab=UW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 850 0 0 {name=MU7_3 L=4.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 820 0 0 {name=l219 lab=u7_2}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l220 lab=MID7}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l221 lab=MID7}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l222 lab=UW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1050 0 0 {name=ML7_1 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1020 0 0 {name=l223 lab=MID7}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l224 lab=l7_1}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l225 lab=l7_1}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l226 lab=LW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1150 0 0 {name=ML7_2 L=4.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l227 lab=l7_1}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l228 lab=l7_2}
C {devices/lab_pin.sym} 1820 1180 0 0 {name=l229 lab=l7_2}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l230 lab=LW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1250 0 0 {name=ML7_3 L=4.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l231 lab=l7_2}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l232 lab=PHA}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l233 lab=PHA}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l234 lab=LW7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 650 0 0 {name=MU8_1 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 620 0 0 {name=l235 lab=N8}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l236 lab=u8_1}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l237 lab=u8_1}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l238 lab=UW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 750 0 0 {name=MU8_2 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l239 lab=u8_1}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l240 lab=u8_2}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l241 lab=u8_2}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l242 lab=UW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 850 0 0 {name=MU8_3 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 820 0 0 {name=l243 lab=u8_2}
C {devices/lab_pin.sym} 2080 850 0 0 {name=l244 lab=u8_3}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l245 lab=u8_3}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l246 lab=UW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 950 0 0 {name=MU8_4 L=0.75 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 920 0 0 {name=l247 lab=u8_3}
C {devices/lab_pin.sym} 2080 950 0 0 {name=l248 lab=MID8}
C {devices/lab_pin.sym} 2120 980 0 0 {name=l249 lab=MID8}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l250 lab=UW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1150 0 0 {name=ML8_1 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l251 lab=MID8}
C {devices/lab_pin.sym} 2080 1150 0 0 {name=l252 lab=l8_1}
C {devices/lab_pin.sym} 2120 1180 0 0 {name=l253 lab=l8_1}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l254 lab=LW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1250 0 0 {name=ML8_2 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l255 lab=l8_1}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l256 lab=l8_2}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l257 lab=l8_2}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l258 lab=LW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1350 0 0 {name=ML8_3 L=0.75 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=l259 lab=l8_2}
C {devices/lab_pin.sym} 2080 1350 0 0 {name=l260 lab=l8_3}
C {devices/lab_pin.sym} 2120 1380 0 0 {name=l261 lab=l8_3}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l262 lab=LW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1450 0 0 {name=ML8_4 L=0.75 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1420 0 0 {name=l263 lab=l8_3}
C {devices/lab_pin.sym} 2080 1450 0 0 {name=l264 lab=PHB}
C {devices/lab_pin.sym} 2120 1480 0 0 {name=l265 lab=PHB}
C {devices/lab_pin.sym} 2120 1450 0 0 {name=l266 lab=LW8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 650 0 0 {name=MU9_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l267 lab=N9}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l268 lab=u9_1}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l269 lab=u9_1}
C {devices/lab_pin.sym} 2420 650 0 0 {name=l270 lab=UW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 750 0 0 {name=MU9_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l271 lab=u9_1}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l272 lab=u9_2}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l273 lab=u9_2}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l274 lab=UW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 850 0 0 {name=MU9_3 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l275 lab=u9_2}
C {devices/lab_pin.sym} 2380 850 0 0 {name=l276 lab=u9_3}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l277 lab=u9_3}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l278 lab=UW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 950 0 0 {name=MU9_4 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 0 {name=l279 lab=u9_3}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l280 lab=MID9}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l281 lab=MID9}
C {devices/lab_pin.sym} 2420 950 0 0 {name=l282 lab=UW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1150 0 0 {name=ML9_1 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.1218'" ps="'1.42'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l283 lab=MID9}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l284 lab=l9_1}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l285 lab=l9_1}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l286 lab=LW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1250 0 0 {name=ML9_2 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l287 lab=l9_1}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l288 lab=l9_2}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l289 lab=l9_2}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l290 lab=LW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1350 0 0 {name=ML9_3 L=1.0 W=0.42 nf=1 mult=1 ad="'0.0609'" pd="'0.71'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l291 lab=l9_2}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=l292 lab=l9_3}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=l293 lab=l9_3}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l294 lab=LW9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1450 0 0 {name=ML9_4 L=1.0 W=0.42 nf=1 mult=1 ad="'0.1218'" pd="'1.42'" as="'0.0609'" ps="'0.71'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l295 lab=l9_3}
C {devices/lab_pin.sym} 2380 1450 0 0 {name=l296 lab=PHA}
C {devices/lab_pin.sym} 2420 1480 0 0 {name=l297 lab=PHA}
C {devices/lab_pin.sym} 2420 1450 0 0 {name=l298 lab=LW9}
T {stacks (devices per half, L in um): stage 2: 2 x 1.0, stage 3: 2 x 4.0, stage 4: 3 x 0.75, stage 5: 3 x 1.0, stage 6: 3 x 2.0, stage 7: 3 x 4.0, stage 8: 4 x 0.75, stage 9: 4 x 1.0} 0 1700 0 0 0.2 0.2 {}
