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
T {40 units of 200 kohm (0.69 x 63.4 um), VFB at 6 of 40} 0 -140 0 0 0.2 0.2 {}
T {R23 to R40 sit in one n-well tied to VHV, which balances the substrate voltage coefficient of the string} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TAP1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 0 0 0 {name=R2 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=TAP2}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 lab=TAP1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=R3 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=TAP3}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=TAP2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 0 0 0 {name=R4 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=TAP4}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=TAP3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 0 0 0 {name=R5 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=TAP5}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=TAP4}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 0 0 0 {name=R6 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=VFB}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=TAP5}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 0 0 0 {name=R7 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=TAP7}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=VFB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 700 0 0 0 {name=R8 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 lab=TAP8}
C {devices/lab_pin.sym} 700 30 0 0 {name=l23 lab=TAP7}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 0 0 0 {name=R9 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 lab=TAP9}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 lab=TAP8}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 0 0 0 {name=R10 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l28 lab=TAP10}
C {devices/lab_pin.sym} 900 30 0 0 {name=l29 lab=TAP9}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 0 0 0 {name=R11 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l31 lab=TAP11}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l32 lab=TAP10}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 0 0 0 {name=R12 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l34 lab=TAP12}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l35 lab=TAP11}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=R13 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 lab=TAP13}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 lab=TAP12}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 0 0 0 {name=R14 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l40 lab=TAP14}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l41 lab=TAP13}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 0 0 0 {name=R15 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l43 lab=TAP15}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l44 lab=TAP14}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 0 0 0 {name=R16 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l46 lab=TAP16}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l47 lab=TAP15}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 0 0 0 {name=R17 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l49 lab=TAP17}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l50 lab=TAP16}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 0 0 0 {name=R18 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l52 lab=TAP18}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l53 lab=TAP17}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 0 0 0 {name=R19 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l55 lab=TAP19}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l56 lab=TAP18}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 0 0 0 {name=R20 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l58 lab=TAP20}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l59 lab=TAP19}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 0 0 0 {name=R21 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l61 lab=TAP21}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l62 lab=TAP20}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2100 0 0 0 {name=R22 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l64 lab=TAP22}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l65 lab=TAP21}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 0 0 0 {name=R23 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l67 lab=TAP23}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l68 lab=TAP22}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l69 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2300 0 0 0 {name=R24 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l70 lab=TAP24}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l71 lab=TAP23}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l72 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2400 0 0 0 {name=R25 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l73 lab=TAP25}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l74 lab=TAP24}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l75 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2500 0 0 0 {name=R26 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l76 lab=TAP26}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l77 lab=TAP25}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l78 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2600 0 0 0 {name=R27 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l79 lab=TAP27}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l80 lab=TAP26}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l81 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2700 0 0 0 {name=R28 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l82 lab=TAP28}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l83 lab=TAP27}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l84 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 0 0 0 {name=R29 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l85 lab=TAP29}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l86 lab=TAP28}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l87 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2900 0 0 0 {name=R30 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l88 lab=TAP30}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l89 lab=TAP29}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l90 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3000 0 0 0 {name=R31 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l91 lab=TAP31}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l92 lab=TAP30}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l93 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 0 0 0 {name=R32 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l94 lab=TAP32}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l95 lab=TAP31}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l96 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3200 0 0 0 {name=R33 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l97 lab=TAP33}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l98 lab=TAP32}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l99 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3300 0 0 0 {name=R34 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l100 lab=TAP34}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l101 lab=TAP33}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l102 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3400 0 0 0 {name=R35 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l103 lab=TAP35}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l104 lab=TAP34}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l105 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3500 0 0 0 {name=R36 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l106 lab=TAP36}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l107 lab=TAP35}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l108 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3600 0 0 0 {name=R37 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l109 lab=TAP37}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l110 lab=TAP36}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l111 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3700 0 0 0 {name=R38 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -30 0 0 {name=l112 lab=TAP38}
C {devices/lab_pin.sym} 3700 30 0 0 {name=l113 lab=TAP37}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l114 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3800 0 0 0 {name=R39 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l115 lab=TAP39}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l116 lab=TAP38}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l117 lab=VHV}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3900 0 0 0 {name=R40 L=63.4 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l118 lab=VHV}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l119 lab=TAP39}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l120 lab=VHV}
T {R49 is a poly plate on VFB (both ends tied), whose capacitance follows the poly corner and offsets the fixed bottom plate of C2} 4200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4300 0 0 0 {name=R49 L=500.0 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l121 lab=VFB}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l122 lab=VFB}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/diode.sym} 4100 0 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=2660 perim=216 spiceprefix=X}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l124 lab=VHV}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l125 lab=VSS}
T {compensating ladder of 0.5 pF unit cells plus one trim cell each, C x R equal in every segment} 0 120 0 0 0.2 0.2 {}
T {C3 has its bottom plate on VHV, since a bottom plate on TAP20 does not track the MIM corner} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1A model=cap_mim_m3_1 W=15.66 L=15.66 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l126 lab=VFB}
C {devices/lab_pin.sym} 0 230 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 200 0 0 {name=C1B model=cap_mim_m3_1 W=14.34 L=14.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 170 0 0 {name=l128 lab=VFB}
C {devices/lab_pin.sym} 80 230 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2A model=cap_mim_m3_1 W=15.66 L=15.66 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l130 lab=TAP20}
C {devices/lab_pin.sym} 300 230 0 0 {name=l131 lab=VFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 200 0 0 {name=C2B model=cap_mim_m3_1 W=11.81 L=11.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l132 lab=TAP20}
C {devices/lab_pin.sym} 380 230 0 0 {name=l133 lab=VFB}
C {devices/capa.sym} 460 200 0 0 {name=CB2 value=129f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 460 170 0 0 {name=l134 lab=VFB}
C {devices/lab_pin.sym} 460 230 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C3A model=cap_mim_m3_1 W=15.66 L=15.66 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l136 lab=TAP20}
C {devices/lab_pin.sym} 600 230 0 0 {name=l137 lab=VHV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 200 0 0 {name=C3B model=cap_mim_m3_1 W=2.41 L=2.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l138 lab=TAP20}
C {devices/lab_pin.sym} 680 230 0 0 {name=l139 lab=VHV}
C {devices/capa.sym} 760 200 0 0 {name=CB3 value=90f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 760 170 0 0 {name=l140 lab=VHV}
C {devices/lab_pin.sym} 760 230 0 0 {name=l141 lab=VSS}
T {bias string, 8 units of 2 Mohm (0.69 x 634.0 um), VBIAS at the middle} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 500 0 0 {name=R41 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l142 lab=BIAS1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 500 0 0 {name=R42 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l145 lab=BIAS2}
C {devices/lab_pin.sym} 100 530 0 0 {name=l146 lab=BIAS1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 500 0 0 {name=R43 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l148 lab=BIAS3}
C {devices/lab_pin.sym} 200 530 0 0 {name=l149 lab=BIAS2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 500 0 0 {name=R44 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l151 lab=VBIAS}
C {devices/lab_pin.sym} 300 530 0 0 {name=l152 lab=BIAS3}
C {devices/lab_pin.sym} 280 500 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 500 0 0 {name=R45 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l154 lab=BIAS5}
C {devices/lab_pin.sym} 400 530 0 0 {name=l155 lab=VBIAS}
C {devices/lab_pin.sym} 380 500 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 500 0 0 {name=R46 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l157 lab=BIAS6}
C {devices/lab_pin.sym} 500 530 0 0 {name=l158 lab=BIAS5}
C {devices/lab_pin.sym} 480 500 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 500 0 0 {name=R47 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l160 lab=BIAS7}
C {devices/lab_pin.sym} 600 530 0 0 {name=l161 lab=BIAS6}
C {devices/lab_pin.sym} 580 500 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 700 500 0 0 {name=R48 L=634.0 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l163 lab=VHV}
C {devices/lab_pin.sym} 700 530 0 0 {name=l164 lab=BIAS7}
C {devices/lab_pin.sym} 680 500 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C4 model=cap_mim_m3_1 W=47.28 L=47.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l166 lab=VHV}
C {devices/lab_pin.sym} 900 730 0 0 {name=l167 lab=VBIAS}
C {devices/capa.sym} 980 700 0 0 {name=CB4 value=135f m=1 device="MIM bottom plate"}
C {devices/lab_pin.sym} 980 670 0 0 {name=l168 lab=VBIAS}
C {devices/lab_pin.sym} 980 730 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C5 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l170 lab=VBIAS}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l171 lab=VSS}
C {devices/capa.sym} 1500 200 0 0 {name=CW4 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l172 lab=VFB}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l173 lab=VSS}
C {devices/capa.sym} 1600 200 0 0 {name=CW5 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l174 lab=TAP20}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l175 lab=VSS}
C {devices/capa.sym} 1700 200 0 0 {name=CW6 value=15f m=1 device="wire load"}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l176 lab=VHV}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l177 lab=VSS}
C {devices/capa.sym} 1800 200 0 0 {name=CW7 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l178 lab=VBIAS}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l179 lab=VSS}
