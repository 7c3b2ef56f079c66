stress well case: the n-wells of a pump stage, a divider and a switch
.subckt stage pha phb vin vout vss well1 n1 lw2
xd1 vin vin n1 well1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4
xd2 n1 n1 vout n1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4
xlow phb lw2 pha lw2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1
xc1 pha n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends

* the wells' diodes to the substrate, one level up as in the pump
.subckt stage_wells pha phb vin vout vss
xstage pha phb vin vout vss well1 n1 lw2 stage
xdw1 vss well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdu1 vss n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
xdl2 vss lw2 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
.ends

* one resistor over the substrate and one in a well on VHV, as in the divider
.subckt divider vhv vfb vss
xr1 vss vfb vss sky130_fd_pr__res_xhigh_po_1p41 l=812.46 mult=1 m=1
xr3 vfb vhv vhv sky130_fd_pr__res_xhigh_po_1p41 l=2301.86 mult=1 m=1
d1 vss vfb sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends

.subckt switch gp vhv vout vss
xp1 vout gp vhv vhv sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20
xn1 vout vss vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
dout vss vout sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
.ends

xstage ph1 ph2 vddio vhv 0 stage_wells
xdiv vhv vfb 0 divider
xswitch gp vhv vout 0 switch
.end
