leak testbench: static VHV current of shifter and switch, divider measured apart

* supplies
vhvsw vhv_src 0 pwl(0 0 0.2u 0 2.2u 8.0)
rhvsw vhv_src vhv 1
vhvdiv div_src 0 pwl(0 0 0.2u 0 2.2u 8.0)
rhvdiv div_src vhv_div 1

xdiv vhv_div vfb vbias 0 divider
cvfb vfb 0 100f

* switch open until 20 us, then SW_GND falls and SW_ON rises one cycle later
vin in_src 0 pwl(0 0 20.05u 0 20.051u {vdd})
vin_b inb_src 0 pwl(0 {vdd} 20.05u {vdd} 20.051u 0)
vgn gn_src 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rin in_src in 50
rin_b inb_src inb 50
rgn gn_src gn 50

xsh in inb gp vhv vbias 0 hv_shifter
xsw gp gn vhv vout 0 hv_switch
cline vout 0 5p

.control
set num_threads=1
save vhv gp vout vbias i(vhvsw) i(vhvdiv)
tran 5n 40u 0 50n

* averages over the last 4 us of each state
meas tran i_off avg i(vhvsw) from=16u to=20u
meas tran i_on avg i(vhvsw) from=36u to=40u
meas tran i_div avg i(vhvdiv) from=36u to=40u
let vsg = v(vhv) - v(gp)
meas tran vsg_off find vsg at=20u
meas tran vsg_on find vsg at=40u
meas tran vout_on find v(vout) at=40u

let i_off_ua = -i_off*1e6
let i_on_ua = -i_on*1e6
let i_div_ua = -i_div*1e6
echo "i_off_ua = $&i_off_ua"
echo "i_on_ua = $&i_on_ua"
echo "i_div_ua = $&i_div_ua"
echo "vsg_off = $&vsg_off"
echo "vsg_on = $&vsg_on"
echo "vout_on = $&vout_on"
.endc
.end
