hoylift whole-IP bench: start-up, ready, regulation with the switch open, switch closing, regulation with it closed
.include ../spice/hoylift.spice

.param t_en=1.2u t_prog=9u t_stop=12.5u

* supplies ramp up together over 1 us, so that every node starts from a known state
vddio_src vddio_s 0 pwl(0 0 1u {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 1u {vccd})
rccd vccd_s vccd 1

* reference, a few kilohms of source
vref_src vref_s 0 {vref}
rref vref_s vref 5k

* logic inputs through 50 ohm with 1 ns edges
vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.1u 0 1.101u {vccd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vccd})
ren en_s en 50
vprog prog_s 0 pwl(0 0 {t_prog} 0 {t_prog+1n} {vccd})
rprog prog_s prog 50

xdut vddio 0 vccd clk rst_n en prog ready fault vref vhv vout hoylift

* loads: 20 pF and 10 uA at VHV (the sink fades below 0.5 V), 5 pF more on VOUT
cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
cvout vout 0 5p
cready ready 0 10f
cfault fault 0 10f

* abstol looser than the default, for speed; trtol tighter, since a coarse step flips
* the comparator's latch near its threshold (see doc/comparator.rst)
.options abstol=1e-10 trtol=2
* a fixed largest step, as in the stress sequence
.tran 0.5n {t_stop} 0 0.5n

.control
set num_threads=1
save v(vhv) v(vout) v(xdut.gp) v(ready) v(fault) v(en) v(prog) v(vccd) i(vddio_src) i(vccd_src)
run

* windows: 2 us with the switch open before PROG, the last 1.5 us with it closed
let vccd_half = 0.5 * v(vccd)[length(v(vccd)) - 1]
meas tran t_en when v(en)=$&vccd_half rise=1
meas tran t_prog when v(prog)=$&vccd_half rise=1
let t_stop = time[length(time) - 1]
let t_open_from = t_prog - 2e-6
let t_closed_from = t_stop - 1.5e-6

meas tran t_up when v(vhv)=7.6 rise=1
let t_startup_us = (t_up - t_en) * 1e6
meas tran vhv_peak max v(vhv)
let sw_vsg = v(vhv) - v(xdut.gp)
meas tran sw_vsg_early_max max sw_vsg from=0 to=$&t_prog
meas tran t_vout when v(vout)=7.6 rise=1 from=$&t_prog
let t_switch_us = (t_vout - t_prog) * 1e6

meas tran ripple_open pp v(vhv) from=$&t_open_from to=$&t_prog
meas tran ripple_closed pp v(vhv) from=$&t_closed_from to=$&t_stop
let ripple_pp = max(ripple_open, ripple_closed)
meas tran vhv_mean avg v(vhv) from=$&t_closed_from to=$&t_stop
meas tran vhv_mean_open avg v(vhv) from=$&t_open_from to=$&t_prog

let i_supply = -(i(vddio_src) + i(vccd_src))
meas tran i_supply_avg avg i_supply from=$&t_closed_from to=$&t_stop
let idd_ma = i_supply_avg * 1e3

let last = length(time) - 1
let ready_end = v(ready)[last]
let vout_end = v(vout)[last]
meas tran fault_max max v(fault)
let ok = (ready_end gt vccd_half) & (fault_max lt vccd_half) & (vout_end gt 7.6)

echo "ok = $&ok"
echo "vhv_mean = $&vhv_mean"
echo "vhv_mean_open = $&vhv_mean_open"
echo "ripple_pp = $&ripple_pp"
echo "ripple_open = $&ripple_open"
echo "ripple_closed = $&ripple_closed"
echo "t_startup_us = $&t_startup_us"
echo "vhv_peak = $&vhv_peak"
echo "sw_vsg_early_max = $&sw_vsg_early_max"
echo "t_switch_us = $&t_switch_us"
echo "idd_ma = $&idd_ma"
.endc
.end
