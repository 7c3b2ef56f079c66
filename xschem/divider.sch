v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VHV}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=VFB}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=VBIAS}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
T {feedback string, all 1.41 um wide so that poly CD moves every part alike} 0 -200 0 0 0.2 0.2 {}
T {R1 is 3 of 20 parts (1.2 Mohm), R2 and R3 8.5 parts each (3.4 Mohm)} 0 -180 0 0 0.2 0.2 {}
T {R3 in an n-well on VHV, so R2 and R3 together see the mean substrate bias of R1} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=R1 L=812.46 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VFB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=R2 L=2301.86 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=MID}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=VFB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 0 0 {name=R3 L=2301.86 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=VHV}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=MID}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=VHV}
T {n-well of R3} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=6500 perim=390 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=VHV}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=VSS}
T {R6 is a poly plate on VFB, both ends tied} 800 -80 0 0 0.2 0.2 {}
T {its capacitance follows the poly corner and offsets the fixed loads on VFB} 800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 0 0 0 {name=R6 L=220.0 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 lab=VFB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=VFB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=VSS}
T {compensating ladder, 0.5 pF unit cells plus one trim cell each} 0 120 0 0 0.2 0.2 {}
T {C x R equal in every segment, net of the poly, bottom-plate and comparator loads} 0 140 0 0 0.2 0.2 {}
T {bottom plates on VSS, VFB and VHV, never on MID} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C1A model=cap_mim_m3_1 W=15.66 L=15.66 MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l15 lab=VFB}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 240 0 0 {name=C1B model=cap_mim_m3_1 W=6.20 L=6.20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 210 0 0 {name=l17 lab=VFB}
C {devices/lab_pin.sym} 80 270 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=C2A model=cap_mim_m3_1 W=15.66 L=15.66 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 300 210 0 0 {name=l19 lab=MID}
C {devices/lab_pin.sym} 300 270 0 0 {name=l20 lab=VFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 240 0 0 {name=C2B model=cap_mim_m3_1 W=9.00 L=9.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 210 0 0 {name=l21 lab=MID}
C {devices/lab_pin.sym} 380 270 0 0 {name=l22 lab=VFB}
C {devices/capa.sym} 460 240 0 0 {name=CB2 value=152f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 460 210 0 0 {name=l23 lab=VFB}
C {devices/lab_pin.sym} 460 270 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=C3A model=cap_mim_m3_1 W=15.66 L=15.66 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 600 210 0 0 {name=l25 lab=MID}
C {devices/lab_pin.sym} 600 270 0 0 {name=l26 lab=VHV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 240 0 0 {name=C3B model=cap_mim_m3_1 W=10.39 L=10.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 210 0 0 {name=l27 lab=MID}
C {devices/lab_pin.sym} 680 270 0 0 {name=l28 lab=VHV}
C {devices/capa.sym} 760 240 0 0 {name=CB3 value=154f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 760 210 0 0 {name=l29 lab=VHV}
C {devices/lab_pin.sym} 760 270 0 0 {name=l30 lab=VSS}
T {bias string, two 8 Mohm parts over substrate (0.69 x 2536 um), VBIAS between them} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 500 0 0 {name=R4 L=2536.06 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l31 lab=VBIAS}
C {devices/lab_pin.sym} 0 530 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 500 0 0 {name=R5 L=2536.06 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l34 lab=VHV}
C {devices/lab_pin.sym} 200 530 0 0 {name=l35 lab=VBIAS}
C {devices/lab_pin.sym} 180 500 0 0 {name=l36 lab=VSS}
T {C4 larger than C5 by the loads on VBIAS} 400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C4 model=cap_mim_m3_1 W=47.48 L=47.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l37 lab=VHV}
C {devices/lab_pin.sym} 400 530 0 0 {name=l38 lab=VBIAS}
C {devices/capa.sym} 480 500 0 0 {name=CB4 value=136f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 480 470 0 0 {name=l39 lab=VBIAS}
C {devices/lab_pin.sym} 480 530 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C5 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l41 lab=VBIAS}
C {devices/lab_pin.sym} 600 530 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 900 240 0 0 {name=CW1 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 900 210 0 0 {name=l43 lab=VFB}
C {devices/lab_pin.sym} 900 270 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 1000 240 0 0 {name=CW2 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l45 lab=MID}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 1100 240 0 0 {name=CW3 value=15f m=1 device="wire load"}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l47 lab=VHV}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 1200 240 0 0 {name=CW4 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l49 lab=VBIAS}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l50 lab=VSS}
