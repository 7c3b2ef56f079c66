hv_switch testbench: shifter and switch closing onto 5 pF from a pump-like VHV

* supplies
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcc vcc_src 0 {vccd}
rcc vcc_src vccd 1

* pump stand-in: 8.0 V through 20 kohm, ramped at 4 V/us from 0.2 us
* the dip recovers here with the 0.5 us RC of this source, not as the regulated pump refills it,
* so t_switch_us is a block figure and the top bench holds the binding one
vpump pump 0 pwl(0 0 0.2u 0 2.2u 8.0)
rpump pump vhv 20k
cvhv vhv 0 20p
bload vhv 0 i=10u*min(1, max(v(vhv), 0)/0.5)

xdiv vhv vfb vbias 0 divider
cvfb vfb 0 100f

* sequencer outputs through 50 ohm: SW_GND falls at 6 us, SW_ON rises one cycle later
vswon swon_src 0 pwl(0 0 6.05u 0 6.051u {vccd} 10u {vccd} 10.001u 0)
rswon swon_src sw_on 50
vswgnd swgnd_src 0 pwl(0 {vccd} 6u {vccd} 6.001u 0 10.05u 0 10.051u {vccd})
rswgnd swgnd_src sw_gnd 50

xlson sw_on in inb vccd vddio 0 ls_up
xlsgnd sw_gnd gn gnb vccd vddio 0 ls_up
cgnb gnb 0 5f

xsh in inb gp vhv vbias 0 hv_shifter
xsw gp gn vhv vout 0 hv_switch

* program line
vline vout line 0
cline line 0 5p

.control
set num_threads=1
save vhv gp gn vout sw_on vcc_src vio_src i(vline) xsh.ya xsh.yb xsh.xa xsh.xb xsh.gpb vbias
tran 1n 12u 0 5n

let vsg = v(vhv) - v(gp)
let casc_a = v(xsh.ya) - v(xsh.xa)
let casc_b = v(xsh.yb) - v(xsh.xb)
let clamp_a = v(gp) - v(xsh.ya)
let clamp_b = v(xsh.gpb) - v(xsh.yb)
let drop = v(vhv) - v(vout)
let latch = v(xsh.gpb) - v(gp)
let start_cap = v(xsh.gpb) - v(vbias)
let cmd = v(vcc_src)[0]/2
let gnd_mid = v(vio_src)[0]/2

* start-up, switch held open
meas tran sw_vsg_early_max max vsg from=0 to=6.05u

* closing
meas tran t_flip trig v(sw_on) val=cmd rise=1 targ latch val=0 rise=1 td=6u
meas tran t_close trig v(sw_on) val=cmd rise=1 targ vsg val=1.5 rise=1
meas tran t_switch trig v(sw_on) val=cmd rise=1 targ v(vout) val=7.6 rise=1
meas tran vhv_dip min v(vhv) from=6.05u to=7u
meas tran t_ron when drop=0.3 fall=1 from=6.05u
meas tran i_ron find i(vline) at=t_ron
meas tran vhv_ron find v(vhv) at=t_ron
meas tran gp_vsg_on_max max vsg from=6.05u to=10u
meas tran casc_a_on max casc_a from=6.05u to=10u
meas tran casc_b_on max casc_b from=6.05u to=10u
meas tran clamp_a_on max clamp_a from=6.05u to=10u
meas tran clamp_b_on max clamp_b from=6.05u to=10u

meas tran mim_gp_max max vsg
meas tran mim_gpb_max max start_cap

* opening
meas tran t_open trig v(sw_on) val=cmd fall=1 targ vsg val=0.5 fall=1
meas tran t_gn when v(gn)=gnd_mid rise=1 from=10u
meas tran vsg_at_ground find vsg at=t_gn
meas tran t_ground trig v(sw_on) val=cmd fall=1 targ v(vout) val=0.4 fall=1
meas tran gp_vsg_off_max max vsg from=10u to=12u
meas tran casc_a_off max casc_a from=10u to=12u
meas tran casc_b_off max casc_b from=10u to=12u
meas tran clamp_a_off max clamp_a from=10u to=12u
meas tran clamp_b_off max clamp_b from=10u to=12u

let t_switch_us = t_switch*1e6
let t_flip_ns = t_flip*1e9
let t_close_ns = t_close*1e9
let ron_dip_ohm = 0.3/i_ron
let casc_vds_on_max = max(casc_a_on, casc_b_on)
let clamp_vds_on_max = max(clamp_a_on, clamp_b_on)
let mim_v_max = max(mim_gp_max, mim_gpb_max)
let t_open_ns = t_open*1e9
let t_ground_ns = t_ground*1e9
let casc_vds_off_max = max(casc_a_off, casc_b_off)
let clamp_vds_off_max = max(clamp_a_off, clamp_b_off)
echo "sw_vsg_early_max = $&sw_vsg_early_max"
echo "t_flip_ns = $&t_flip_ns"
echo "t_close_ns = $&t_close_ns"
echo "t_switch_us = $&t_switch_us"
echo "vhv_dip = $&vhv_dip"
echo "vhv_at_ron = $&vhv_ron"
echo "ron_dip_ohm = $&ron_dip_ohm"
echo "gp_vsg_max = $&gp_vsg_on_max"
echo "casc_vds_on_max = $&casc_vds_on_max"
echo "clamp_vds_on_max = $&clamp_vds_on_max"
echo "mim_v_max = $&mim_v_max"
echo "t_open_ns = $&t_open_ns"
echo "t_ground_ns = $&t_ground_ns"
echo "vsg_at_ground = $&vsg_at_ground"
echo "gp_vsg_off_max = $&gp_vsg_off_max"
echo "casc_vds_off_max = $&casc_vds_off_max"
echo "clamp_vds_off_max = $&clamp_vds_off_max"
.endc
.end
