pump_dc: DC voltage across every MIM of one pump branch at 125 C, phases static, VOUT at 8.0 V

* The branch is first pumped as in the pump_branch bench (phases through 25 ohm, VOUT held at 8.0 V),
* which gives each stage's mean voltage across its capacitors (Nk minus its phase). Then the phases stop
* (both low), VOUT stays at 8.0 V, and two DC operating points are taken:
*   free: the chain is left to its own leakage;
*   held: each pump node Nk is held at its pumped mean through its port, as the pump holds it while
*         it regulates, and the middle node of every series pair is left to its bias alone.
* The held point is the one that carries the pairs at their working voltage, so it judges the bias.
* Then a test current of ten times the middle node's own junction leakage is pushed into, and pulled
* out of, every middle node in turn, and the largest shift from the half point is printed.

.param period=50n edge=2n width=20n vout_dc=8.0

vsupply supply 0 {vdd}
rsupply supply vin 1
vpha pha_src 0 dc 0 pulse(0 {vdd} 1n {edge} {edge} {width} {period})
vphb phb_src 0 dc 0 pulse(0 {vdd} 26n {edge} {edge} {width} {period})
rpha pha_src pha 25
rphb phb_src phb 25
vhold vout 0 dc {vout_dc} pwl(0 0 0.5u {vout_dc})

x1 pha phb vin vout 0 w_1 w_2 w_3 w_4 w_5 w_6 w_7 w_8 w_9 w_10 n_1 n_2 n_3 n_4 n_5 n_6 n_7 n_8 n_9 m_2 m_3 m_4 m_5 m_6 m_7 m_8 m_9 lw_2 lw_3 lw_4 lw_5 lw_6 lw_7 lw_8 lw_9 uw_2 uw_3 uw_4 uw_5 uw_6 uw_7 uw_8 uw_9 pump_branch

* one level up, as in spice/hoylift.spice
xdw1 0 w_1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw2 0 w_2 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw3 0 w_3 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw4 0 w_4 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw5 0 w_5 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw6 0 w_6 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw7 0 w_7 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw8 0 w_8 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw9 0 w_9 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw10 0 w_10 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdu2 0 uw_2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
vleak2 lw_2 lw_2_diode 0
xdl2 0 lw_2_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xdu3 0 uw_3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
vleak3 lw_3 lw_3_diode 0
xdl3 0 lw_3_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xdu4 0 uw_4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
vleak4 lw_4 lw_4_diode 0
xdl4 0 lw_4_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xdu5 0 uw_5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
vleak5 lw_5 lw_5_diode 0
xdl5 0 lw_5_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xdu6 0 uw_6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
vleak6 lw_6 lw_6_diode 0
xdl6 0 lw_6_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xdu7 0 uw_7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
vleak7 lw_7 lw_7_diode 0
xdl7 0 lw_7_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xdu8 0 uw_8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
vleak8 lw_8 lw_8_diode 0
xdl8 0 lw_8_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xdu9 0 uw_9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
vleak9 lw_9 lw_9_diode 0
xdl9 0 lw_9_diode sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
cb1 pha 0 42f
cbu2 m_2 0 84f
cbl2 phb 0 84f
cbu3 m_3 0 84f
cbl3 pha 0 84f
cbu4 m_4 0 84f
cbl4 phb 0 84f
cbu5 m_5 0 84f
cbl5 pha 0 84f
cbu6 m_6 0 84f
cbl6 phb 0 84f
cbu7 m_7 0 84f
cbl7 pha 0 84f
cbu8 m_8 0 84f
cbl8 phb 0 84f
cbu9 m_9 0 84f
cbl9 pha 0 84f
cww1 w_1 0 1f
cww2 w_2 0 1f
cww3 w_3 0 1f
cww4 w_4 0 1f
cww5 w_5 0 1f
cww6 w_6 0 1f
cww7 w_7 0 1f
cww8 w_8 0 1f
cww9 w_9 0 1f
cww10 w_10 0 1f
cwn1 n_1 0 4f
cwn2 n_2 0 4f
cwn3 n_3 0 4f
cwn4 n_4 0 4f
cwn5 n_5 0 4f
cwn6 n_6 0 4f
cwn7 n_7 0 4f
cwn8 n_8 0 4f
cwn9 n_9 0 4f
cwa pha 0 25f
cwb phb 0 25f
cwi vin 0 5f
cwo vout 0 8f

* holders of the pump nodes: open (1e15 ohm) while pumping and at the free point
vh1 h_1 0 dc 0
rh1 h_1 n_1 1e15
vh2 h_2 0 dc 0
rh2 h_2 n_2 1e15
vh3 h_3 0 dc 0
rh3 h_3 n_3 1e15
vh4 h_4 0 dc 0
rh4 h_4 n_4 1e15
vh5 h_5 0 dc 0
rh5 h_5 n_5 1e15
vh6 h_6 0 dc 0
rh6 h_6 n_6 1e15
vh7 h_7 0 dc 0
rh7 h_7 n_7 1e15
vh8 h_8 0 dc 0
rh8 h_8 n_8 1e15
vh9 h_9 0 dc 0
rh9 h_9 n_9 1e15
* test current into each middle node, zero until the strength test
it2 0 m_2 dc 0
it3 0 m_3 dc 0
it4 0 m_4 dc 0
it5 0 m_5 dc 0
it6 0 m_6 dc 0
it7 0 m_7 dc 0
it8 0 m_8 dc 0
it9 0 m_9 dc 0

* at the operating points every node is kept; the transient keeps these
.save i(vleak2) i(vleak3) i(vleak4) i(vleak5) i(vleak6) i(vleak7) i(vleak8) i(vleak9)
.save v(pha) v(phb) v(m_2) v(m_3) v(m_4) v(m_5) v(m_6) v(m_7) v(m_8) v(m_9) v(n_1) v(n_2) v(n_3) v(n_4) v(n_5) v(n_6) v(n_7) v(n_8) v(n_9)

.control
set num_threads=1
* the junctions' own leakage, not the simulator's conductance, sets the middle nodes at 125 C
option gmin=1e-15

* free point (plot op1): phases low, VOUT at 8.0 V, nothing held
op
let free_max = abs(v(n_1) - v(pha))
let free_max = max(free_max, max(abs(v(n_2) - v(m_2)), abs(v(m_2) - v(phb))))
let free_max = max(free_max, max(abs(v(n_3) - v(m_3)), abs(v(m_3) - v(pha))))
let free_max = max(free_max, max(abs(v(n_4) - v(m_4)), abs(v(m_4) - v(phb))))
let free_max = max(free_max, max(abs(v(n_5) - v(m_5)), abs(v(m_5) - v(pha))))
let free_max = max(free_max, max(abs(v(n_6) - v(m_6)), abs(v(m_6) - v(phb))))
let free_max = max(free_max, max(abs(v(n_7) - v(m_7)), abs(v(m_7) - v(pha))))
let free_max = max(free_max, max(abs(v(n_8) - v(m_8)), abs(v(m_8) - v(phb))))
let free_max = max(free_max, max(abs(v(n_9) - v(m_9)), abs(v(m_9) - v(pha))))
echo "mim_free_max = $&free_max"

* pumping (plot tran1), for each stage's mean voltage across its capacitors
* the pumping run with the simulator's usual conductance (1e-12), as the pump_branch bench
option gmin=1e-12
tran 0.05n 3u
let d1 = v(n_1) - v(pha)
meas tran vp1 avg d1 from=2.5u to=3u
let d2 = v(n_2) - v(phb)
meas tran vp2 avg d2 from=2.5u to=3u
let d3 = v(n_3) - v(pha)
meas tran vp3 avg d3 from=2.5u to=3u
let d4 = v(n_4) - v(phb)
meas tran vp4 avg d4 from=2.5u to=3u
let d5 = v(n_5) - v(pha)
meas tran vp5 avg d5 from=2.5u to=3u
let d6 = v(n_6) - v(phb)
meas tran vp6 avg d6 from=2.5u to=3u
let d7 = v(n_7) - v(pha)
meas tran vp7 avg d7 from=2.5u to=3u
let d8 = v(n_8) - v(phb)
meas tran vp8 avg d8 from=2.5u to=3u
let d9 = v(n_9) - v(pha)
meas tran vp9 avg d9 from=2.5u to=3u

* held point (plot op2): phases low, VOUT at 8.0 V, each Nk at its pumped mean
option gmin=1e-15
alter vh1 dc = vp1
alter rh1 = 1e-3
alter vh2 dc = vp2
alter rh2 = 1e-3
alter vh3 dc = vp3
alter rh3 = 1e-3
alter vh4 dc = vp4
alter rh4 = 1e-3
alter vh5 dc = vp5
alter rh5 = 1e-3
alter vh6 dc = vp6
alter rh6 = 1e-3
alter vh7 dc = vp7
alter rh7 = 1e-3
alter vh8 dc = vp8
alter rh8 = 1e-3
alter vh9 dc = vp9
alter rh9 = 1e-3
op
let c1 = abs(v(n_1) - v(pha))
echo "mim_dc_c1 = $&c1"
* the largest of both points
let mim_dc_max = max(op1.free_max, c1)
let mid_err_max = 0
let leak_max = 0
let up2 = v(n_2) - v(m_2)
let lo2 = v(m_2) - v(phb)
let pair2 = up2 + lo2
echo "mim_dc_c2u = $&up2"
echo "mim_dc_c2l = $&lo2"
let mim_dc_max = max(mim_dc_max, max(abs(up2), abs(lo2)))
let err2 = 1000 * (up2 - lo2) / 2
let lk2 = 1e12 * abs(i(vleak2))
echo "mid2: pair $&pair2 V, off the half point by $&err2 mV, well leakage $&lk2 pA"
let mid_err_max = max(mid_err_max, abs(err2))
let leak_max = max(leak_max, lk2)
let up3 = v(n_3) - v(m_3)
let lo3 = v(m_3) - v(pha)
let pair3 = up3 + lo3
echo "mim_dc_c3u = $&up3"
echo "mim_dc_c3l = $&lo3"
let mim_dc_max = max(mim_dc_max, max(abs(up3), abs(lo3)))
let err3 = 1000 * (up3 - lo3) / 2
let lk3 = 1e12 * abs(i(vleak3))
echo "mid3: pair $&pair3 V, off the half point by $&err3 mV, well leakage $&lk3 pA"
let mid_err_max = max(mid_err_max, abs(err3))
let leak_max = max(leak_max, lk3)
let up4 = v(n_4) - v(m_4)
let lo4 = v(m_4) - v(phb)
let pair4 = up4 + lo4
echo "mim_dc_c4u = $&up4"
echo "mim_dc_c4l = $&lo4"
let mim_dc_max = max(mim_dc_max, max(abs(up4), abs(lo4)))
let err4 = 1000 * (up4 - lo4) / 2
let lk4 = 1e12 * abs(i(vleak4))
echo "mid4: pair $&pair4 V, off the half point by $&err4 mV, well leakage $&lk4 pA"
let mid_err_max = max(mid_err_max, abs(err4))
let leak_max = max(leak_max, lk4)
let up5 = v(n_5) - v(m_5)
let lo5 = v(m_5) - v(pha)
let pair5 = up5 + lo5
echo "mim_dc_c5u = $&up5"
echo "mim_dc_c5l = $&lo5"
let mim_dc_max = max(mim_dc_max, max(abs(up5), abs(lo5)))
let err5 = 1000 * (up5 - lo5) / 2
let lk5 = 1e12 * abs(i(vleak5))
echo "mid5: pair $&pair5 V, off the half point by $&err5 mV, well leakage $&lk5 pA"
let mid_err_max = max(mid_err_max, abs(err5))
let leak_max = max(leak_max, lk5)
let up6 = v(n_6) - v(m_6)
let lo6 = v(m_6) - v(phb)
let pair6 = up6 + lo6
echo "mim_dc_c6u = $&up6"
echo "mim_dc_c6l = $&lo6"
let mim_dc_max = max(mim_dc_max, max(abs(up6), abs(lo6)))
let err6 = 1000 * (up6 - lo6) / 2
let lk6 = 1e12 * abs(i(vleak6))
echo "mid6: pair $&pair6 V, off the half point by $&err6 mV, well leakage $&lk6 pA"
let mid_err_max = max(mid_err_max, abs(err6))
let leak_max = max(leak_max, lk6)
let up7 = v(n_7) - v(m_7)
let lo7 = v(m_7) - v(pha)
let pair7 = up7 + lo7
echo "mim_dc_c7u = $&up7"
echo "mim_dc_c7l = $&lo7"
let mim_dc_max = max(mim_dc_max, max(abs(up7), abs(lo7)))
let err7 = 1000 * (up7 - lo7) / 2
let lk7 = 1e12 * abs(i(vleak7))
echo "mid7: pair $&pair7 V, off the half point by $&err7 mV, well leakage $&lk7 pA"
let mid_err_max = max(mid_err_max, abs(err7))
let leak_max = max(leak_max, lk7)
let up8 = v(n_8) - v(m_8)
let lo8 = v(m_8) - v(phb)
let pair8 = up8 + lo8
echo "mim_dc_c8u = $&up8"
echo "mim_dc_c8l = $&lo8"
let mim_dc_max = max(mim_dc_max, max(abs(up8), abs(lo8)))
let err8 = 1000 * (up8 - lo8) / 2
let lk8 = 1e12 * abs(i(vleak8))
echo "mid8: pair $&pair8 V, off the half point by $&err8 mV, well leakage $&lk8 pA"
let mid_err_max = max(mid_err_max, abs(err8))
let leak_max = max(leak_max, lk8)
let up9 = v(n_9) - v(m_9)
let lo9 = v(m_9) - v(pha)
let pair9 = up9 + lo9
echo "mim_dc_c9u = $&up9"
echo "mim_dc_c9l = $&lo9"
let mim_dc_max = max(mim_dc_max, max(abs(up9), abs(lo9)))
let err9 = 1000 * (up9 - lo9) / 2
let lk9 = 1e12 * abs(i(vleak9))
echo "mid9: pair $&pair9 V, off the half point by $&err9 mV, well leakage $&lk9 pA"
let mid_err_max = max(mid_err_max, abs(err9))
let leak_max = max(leak_max, lk9)

* strength (plots op3 on): ten times each middle node's own leakage, into and out of it, one node at a time
let shift_max = 0
alter it2 dc = 10e-12*op2.lk2
op
let shift = 1000 * abs((v(n_2) - v(m_2)) - (v(m_2) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it2 dc = -10e-12*op2.lk2
op
let shift = 1000 * abs((v(n_2) - v(m_2)) - (v(m_2) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it2 dc = 0
alter it3 dc = 10e-12*op2.lk3
op
let shift = 1000 * abs((v(n_3) - v(m_3)) - (v(m_3) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it3 dc = -10e-12*op2.lk3
op
let shift = 1000 * abs((v(n_3) - v(m_3)) - (v(m_3) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it3 dc = 0
alter it4 dc = 10e-12*op2.lk4
op
let shift = 1000 * abs((v(n_4) - v(m_4)) - (v(m_4) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it4 dc = -10e-12*op2.lk4
op
let shift = 1000 * abs((v(n_4) - v(m_4)) - (v(m_4) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it4 dc = 0
alter it5 dc = 10e-12*op2.lk5
op
let shift = 1000 * abs((v(n_5) - v(m_5)) - (v(m_5) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it5 dc = -10e-12*op2.lk5
op
let shift = 1000 * abs((v(n_5) - v(m_5)) - (v(m_5) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it5 dc = 0
alter it6 dc = 10e-12*op2.lk6
op
let shift = 1000 * abs((v(n_6) - v(m_6)) - (v(m_6) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it6 dc = -10e-12*op2.lk6
op
let shift = 1000 * abs((v(n_6) - v(m_6)) - (v(m_6) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it6 dc = 0
alter it7 dc = 10e-12*op2.lk7
op
let shift = 1000 * abs((v(n_7) - v(m_7)) - (v(m_7) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it7 dc = -10e-12*op2.lk7
op
let shift = 1000 * abs((v(n_7) - v(m_7)) - (v(m_7) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it7 dc = 0
alter it8 dc = 10e-12*op2.lk8
op
let shift = 1000 * abs((v(n_8) - v(m_8)) - (v(m_8) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it8 dc = -10e-12*op2.lk8
op
let shift = 1000 * abs((v(n_8) - v(m_8)) - (v(m_8) - v(phb))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it8 dc = 0
alter it9 dc = 10e-12*op2.lk9
op
let shift = 1000 * abs((v(n_9) - v(m_9)) - (v(m_9) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it9 dc = -10e-12*op2.lk9
op
let shift = 1000 * abs((v(n_9) - v(m_9)) - (v(m_9) - v(pha))) / 2
let op2.shift_max = max(op2.shift_max, shift)
alter it9 dc = 0
setplot op2
echo "mim_dc_max = $&mim_dc_max"
echo "mid_err_max_mv = $&mid_err_max"
echo "mid_leak_max_pa = $&leak_max"
echo "mid_shift_10x_max_mv = $&shift_max"
.endc
.end
