divider_ramp bench: VHV ramped at 4 V/us to 8.0 V, then held

.param vtarget=8.0 slope=4e6 t_ramp=1u
.param t_end={t_ramp + vtarget / slope}

* ramped copy, driven through a small source resistance into the VHV load capacitance
vramp ramp_src 0 pwl(0 0 {t_ramp} 0 {t_end} {vtarget})
rramp ramp_src vhv 10
x1 vhv vfb vbias 0 divider
cload vhv 0 20p

* static copy at 8.0 V for the dc ratio, the operating point and the kick on VBIAS
vstatic static_src 0 {vtarget}
rstatic static_src vhv_dc 10
x2 vhv_dc vfb_dc vbias_dc 0 divider
cload_dc vhv_dc 0 20p

* comparator on the ramped tap, idle between samples
vsupply supply_src 0 {vdd}
rsupply supply_src vdd_cmp 1
vref ref_src 0 {vref}
rref ref_src vref 5k
vsample sample_src 0 0
rsample sample_src sample 50
varm arm_src 0 0
rarm arm_src arm 50
xcmp vfb vref sample arm dec vhv_ok vdd_cmp 0 comparator

* shifter on VBIAS: start-up capacitor and a cascode gate
xstart1 vbias 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xcascode1 0 vbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1

* start-up capacitor of the static copy, kicked by 3 V at 10 us
vkick kick_src 0 pwl(0 0 10u 0 10.001u 3)
rkick kick_src kick 50
xstart2 vbias_dc kick sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xcascode2 0 vbias_dc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* operating point of every poly resistor body, against a false high-voltage solution
op
let node_max = 0
foreach node x1.xr1.x0.t1 x1.xr1.x0.t2 x1.xr2.x0.t1 x1.xr2.x0.t2 x1.xr3.x0.t1 x1.xr3.x0.t2 x1.xr4.x0.t1 x1.xr4.x0.t2 x1.xr5.x0.t1 x1.xr5.x0.t2 x1.xr6.x0.t1 x1.xr6.x0.t2 x1.mid
  let node_max = max(node_max, abs(v($node)))
end
foreach node x2.xr1.x0.t1 x2.xr1.x0.t2 x2.xr2.x0.t1 x2.xr2.x0.t2 x2.xr3.x0.t1 x2.xr3.x0.t2 x2.xr4.x0.t1 x2.xr4.x0.t2 x2.xr5.x0.t1 x2.xr5.x0.t2 x2.xr6.x0.t1 x2.xr6.x0.t2 x2.mid
  let node_max = max(node_max, abs(v($node)))
end
echo "op_node_max_v = $&node_max"
let i_div_ua = -i(vstatic) * 1e6
echo "i_div_ua = $&i_div_ua"
let vbias_dc_v = v(vbias_dc)
echo "vbias_dc_v = $&vbias_dc_v"

* ramp, then 13 us of hold
tran 5n 16u
let ratio = v(vfb) / (v(vhv) + 1e-9)
let ratio_static = v(vfb_dc) / v(vhv_dc)
let bias_ratio = v(vbias) / (v(vhv) + 1e-9)
meas tran t_2v when v(vhv)=2 rise=1
meas tran ratio_static_end find ratio_static at=9.9u
let t_ramp_end = 3u
let t_after = t_ramp_end + 12u

* errors against 0.15 and against the dc ratio
let ratio_err = abs(ratio / 0.15 - 1) * 100
let tap_err = abs(ratio / ratio_static_end - 1) * 100
meas tran ratio_err_ramp_max max ratio_err from=$&t_2v to=$&t_ramp_end
meas tran tap_err_ramp_max max tap_err from=$&t_2v to=$&t_ramp_end
meas tran ratio_err_end find ratio_err at=$&t_after
meas tran tap_err_end find tap_err at=$&t_after
meas tran tap_err_settle_max max tap_err from=$&t_ramp_end to=$&t_after

* signed errors at the end of the ramp, for trimming the ladder
let tap_signed = (ratio / ratio_static_end - 1) * 100
let mid_signed = (v(x1.mid) / (v(vhv) + 1e-9) / (v(x2.mid) / v(vhv_dc)) - 1) * 100
meas tran tap_signed_end find tap_signed at=$&t_ramp_end
meas tran mid_signed_end find mid_signed at=$&t_ramp_end

* bias tap tracking, and VFB of the static copy across the kick on VBIAS
meas tran bias_low min bias_ratio from=$&t_2v to=$&t_after
meas tran bias_high max bias_ratio from=$&t_2v to=$&t_after
meas tran vfb_before find v(vfb_dc) at=9.99u
meas tran vbias_before find v(vbias_dc) at=9.99u
let vfb_shift = abs(v(vfb_dc) - vfb_before)
let ratio_shift = abs(ratio_static / ratio_static_end - 1) * 100
let vbias_shift = abs(v(vbias_dc) - vbias_before)
meas tran vfb_kick max vfb_shift from=10u to=12u
meas tran vbias_kick max vbias_shift from=10u to=12u
meas tran ratio_kick max ratio_shift from=10u to=12u
let vfb_kick_uv = vfb_kick * 1e6
let vbias_kick_mv = vbias_kick * 1e3
let ratio_dc_err_pct = abs(ratio_static_end / 0.15 - 1) * 100

echo "ratio_dc = $&ratio_static_end"
echo "ratio_dc_err_pct = $&ratio_dc_err_pct"
echo "ratio_err_pct_ramp = $&ratio_err_ramp_max"
echo "ratio_err_pct_after = $&ratio_err_end"
echo "tap_err_pct_ramp = $&tap_err_ramp_max"
echo "tap_err_pct_after = $&tap_err_end"
echo "tap_err_pct_settle = $&tap_err_settle_max"
echo "tap_err_signed_pct = $&tap_signed_end"
echo "mid_err_signed_pct = $&mid_signed_end"
echo "bias_ratio_min = $&bias_low"
echo "bias_ratio_max = $&bias_high"
echo "vbias_kick_mv = $&vbias_kick_mv"
echo "vfb_kick_uv = $&vfb_kick_uv"
echo "ratio_kick_pct = $&ratio_kick"
.endc
