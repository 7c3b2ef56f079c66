top_long: the whole IP from power-up through a 40 us program pulse, mean VHV in 2 us windows
.include ../spice/hoylift.spice

* power-up and stimulus as in the top bench
.param t_ramp=0.3u t_rst=0.4u t_en=0.5u

vddio_src vddio_s 0 pwl(0 0 {t_ramp} {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1
vref_src vref_s 0 {vref}
rref vref_s vref 5k
vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vccd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vccd})
ren en_s en 50

xdut vddio 0 vccd clk rst_n en prog ready fault vref vhv vout hoylift

cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
cvout vout 0 5p
cready ready 0 10f
cfault fault 0 10f

* program pulse
* PROG rises 3 us after READY (about 6 us from the start at tt_3v3_27) and falls when the last
* of the windows closes. The windows follow each other from 0.4 us after VOUT passes 7.6 V. The
* timers count 1 V per microsecond from the first rise of READY and from that crossing.
.param prog_after_ready=3u closed_settle=0.4u window=2u windows=20
.param closed_length={window * windows}
.csparam closed_settle={closed_settle} window={window} windows={windows} closed_length={closed_length}
cready_since ready_since 0 1p
rready_since ready_since 0 1e12
bready_since 0 ready_since i = (v(ready) > {vccd/2} || v(ready_since) > 1m) ? 1u : 0
cvout_since vout_since 0 1p
rvout_since vout_since 0 1e12
bvout_since 0 vout_since i = ((v(prog) > {vccd/2} && v(vout) > 7.6) || v(vout_since) > 1m) ? 1u : 0
bprog prog_s 0 v = {vccd} * min(1, max(0, 1000 * (v(ready_since) - {prog_after_ready*1e6})))
+ * (1 - min(1, max(0, 1000 * (v(vout_since) - {(closed_settle+closed_length)*1e6}))))
rprog prog_s prog 50

* the tolerances of the top bench
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10
.param t_hard_end=70u
.tran 0.5n {t_hard_end} 0 2n

.control
set num_threads=1
save v(vhv) v(vout) v(xdut.vfb) v(ready) v(fault) v(prog) v(vccd) v(vout_since)

let stop_at = (closed_settle + closed_length) * 1e6 + 0.02
stop when v(vout_since) > $&stop_at
run
rusage time tranpoints

let last = length(time) - 1
let t_end = time[last]
let vccd_half = 0.5 * v(vccd)[last]
meas tran ready_max max v(ready)
meas tran fault_max max v(fault)
meas tran vout_max max v(vout)

* the tap against the divider's dc ratio (ratio_dc of the divider_ramp bench)
let ratio_dc = 0.150086
let done = 0
if vout_max gt 7.6
  meas tran t_prog when v(prog)=$&vccd_half rise=1
  meas tran t_vout when v(vout)=7.6 rise=1 from=$&t_prog
  let t_prog_us = t_prog * 1e6
  echo "t_prog_us = $&t_prog_us"
  let from = t_vout + closed_settle
  let closed_to = from + closed_length
  if t_end ge closed_to - 1n
    let k = 1
    while k le windows
      let to = from + window
      meas tran vhv_window avg v(vhv) from=$&from to=$&to
      meas tran vfb_window avg v(xdut.vfb) from=$&from to=$&to
      let tap_mv = (vfb_window - ratio_dc * vhv_window) * 1e3
      let from_us = from * 1e6
      echo "window $&k from $&from_us us: vhv $&vhv_window V, tap $&tap_mv mV"
      if k eq 1
        let vhv_mean_first = vhv_window
      end
      let vhv_mean_last = vhv_window
      let tap_last_mv = tap_mv
      let from = to
      let k = k + 1
    end
    let vhv_drift_mv = abs(vhv_mean_last - vhv_mean_first) * 1e3
    let ok = (ready_max gt vccd_half) & (fault_max lt vccd_half)
    echo "ok = $&ok"
    echo "vhv_mean_first = $&vhv_mean_first"
    echo "vhv_mean_last = $&vhv_mean_last"
    echo "vhv_drift_mv = $&vhv_drift_mv"
    echo "tap_last_mv = $&tap_last_mv"
    let done = 1
  end
end
echo "windows_done = $&done"
.endc
.end
