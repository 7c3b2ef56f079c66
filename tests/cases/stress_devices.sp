stress measurement case: one pmos and one mim with known voltages
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* pmos source at 6 V, gate stepping down to 1.8 V
vh h 0 6
vl l 0 0
vg g 0 pwl(0 6 10n 6 20n 1.8 40n 1.8)
xp1 l g h h sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mim charged to 3.3 V
vc c 0 pwl(0 0 10n 3.3 40n 3.3)
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1

.tran 0.1n 40n
.save v(h) v(l) v(g) v(c)
.end
