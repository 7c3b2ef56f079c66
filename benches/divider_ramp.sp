divider_ramp bench: VHV ramped at 4 V/us to 8.0 V, then held

.param vtarget=8.0 slope=4e6 t_ramp=1u
.param t_end={t_ramp + vtarget / slope}

* ramped copy, driven through a small source resistance
vramp ramp_src 0 pwl(0 0 {t_ramp} 0 {t_end} {vtarget})
rramp ramp_src vhv 10
x1 vhv vfb vbias 0 divider

* static copy at 8.0 V for the dc ratio and the operating point
vstatic static_src 0 {vtarget}
rstatic static_src vhv_dc 10
x2 vhv_dc vfb_dc vbias_dc 0 divider

* comparator input: one 16/2 input device of the pmos pair, in saturation
vsupply supply 0 {vdd}
xin1 0 vfb supply supply sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1
xin2 0 vfb_dc supply supply sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1

* shifter on VBIAS: start-up capacitor and a cascode gate
xstart1 vbias 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xcascode1 0 vbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1
xstart2 vbias_dc 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
xcascode2 0 vbias_dc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1


.control
set num_threads=1

* operating point of every poly unit, against a false high-voltage solution
op
let node_max = 0
foreach k 1 2 3 4 5 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let node_max = max(node_max, max(abs(v(x1.tap$k)), abs(v(x2.tap$k))))
end
foreach k 1 2 3 5 6 7
  let node_max = max(node_max, max(abs(v(x1.bias$k)), abs(v(x2.bias$k))))
end
echo "op_node_max_v = $&node_max"
let i_div_ua = -i(vstatic) * 1e6
echo "i_div_ua = $&i_div_ua"

* ramp, then 13 us of hold
tran 5n 16u
let ratio = v(vfb) / (v(vhv) + 1e-9)
let ratio_static = v(vfb_dc) / v(vhv_dc)
let bias_ratio = v(vbias) / (v(vhv) + 1e-9)
meas tran t_2v when v(vhv)=2 rise=1
meas tran ratio_dc find ratio_static at=15.9u
meas tran bias_dc find v(vbias_dc) at=15.9u
let t_ramp_end = 3u
let t_after = t_ramp_end + 12u

* errors against 0.15 and against the dc ratio
let ratio_err = abs(ratio / 0.15 - 1) * 100
let tap_err = abs(ratio / ratio_dc - 1) * 100
meas tran ratio_err_pct_ramp max ratio_err from=$&t_2v to=$&t_ramp_end
meas tran tap_err_pct_ramp max tap_err from=$&t_2v to=$&t_ramp_end
meas tran ratio_err_pct_after find ratio_err at=$&t_after
meas tran tap_err_pct_after find tap_err at=$&t_after
meas tran tap_err_pct_settle max tap_err from=$&t_ramp_end to=$&t_after

* signed errors at the end of the ramp, for trimming the ladder
let tap_signed = (ratio / ratio_dc - 1) * 100
let tap20_signed = (v(x1.tap20) / (v(vhv) + 1e-9) / (v(x2.tap20) / v(vhv_dc)) - 1) * 100
meas tran tap_signed_end find tap_signed at=$&t_ramp_end
meas tran tap20_signed_end find tap20_signed at=$&t_ramp_end

* bias tap tracking
meas tran bias_ratio_min min bias_ratio from=$&t_2v to=$&t_after
meas tran bias_ratio_max max bias_ratio from=$&t_2v to=$&t_after
let ratio_dc_err_pct = abs(ratio_dc / 0.15 - 1) * 100

echo "ratio_dc = $&ratio_dc"
echo "ratio_dc_err_pct = $&ratio_dc_err_pct"
echo "ratio_err_pct_ramp = $&ratio_err_pct_ramp"
echo "ratio_err_pct_after = $&ratio_err_pct_after"
echo "tap_err_pct_ramp = $&tap_err_pct_ramp"
echo "tap_err_pct_after = $&tap_err_pct_after"
echo "tap_err_pct_settle = $&tap_err_pct_settle"
echo "tap_err_signed_pct = $&tap_signed_end"
echo "tap20_err_signed_pct = $&tap20_signed_end"
echo "vbias_dc_v = $&bias_dc"
echo "bias_ratio_min = $&bias_ratio_min"
echo "bias_ratio_max = $&bias_ratio_max"
.endc
