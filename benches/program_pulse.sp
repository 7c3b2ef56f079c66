hoylift whole-IP bench: start-up, then one long program pulse with the switch closed, mean VHV in 2 us windows
.include ../spice/hoylift.spice

* power-up as in the top bench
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

* PROG rises 0.9 us after READY, as in the top bench, and stays high for pulse_length after VOUT
* first passes 7.6 V. Both timers count 1 V per microsecond.
.param prog_delay=0.9u pulse_length=40u window=2u
cready_since ready_since 0 1p
rready_since ready_since 0 1e12
bready_since 0 ready_since i = (v(ready) > {vccd/2} || v(ready_since) > 1m) ? 1u : 0
cvout_since vout_since 0 1p
rvout_since vout_since 0 1e12
bvout_since 0 vout_since i = ((v(prog) > {vccd/2} && v(vout) > 7.6) || v(vout_since) > 1m) ? 1u : 0
bprog prog_s 0 v = {vccd} * min(1, max(0, 1000 * (v(ready_since) - {prog_delay*1e6})))
+ * (1 - min(1, max(0, 1000 * (v(vout_since) - {pulse_length*1e6}))))
rprog prog_s prog 50

* the simulator settings of the top bench (doc/simulation.rst)
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10

.param t_hard_end=60u
.csparam pulse_length={pulse_length} window={window}
.tran 0.5n {t_hard_end} 0 2n

.control
set num_threads=1
save v(vhv) v(vout) v(ready) v(fault) v(prog) v(vccd) v(xdut.vfb) v(vout_since)

* stop when the pulse ends
let stop_at = pulse_length * 1e6 + 0.02
stop when v(vout_since) > $&stop_at
run
rusage time tranpoints traniter accept rejected

let last = length(time) - 1
let vccd_half = 0.5 * v(vccd)[last]
meas tran vhv_peak max v(vhv)
meas tran fault_max max v(fault)
meas tran prog_max max v(prog)
let done = 0
if prog_max gt vccd_half
  meas tran vout_max max v(vout)
  if vout_max gt 7.6
    meas tran t_vout when v(vout)=7.6 rise=1
    let windows = floor(pulse_length / window + 0.5)
    let k = 0
    let tap_error = v(xdut.vfb) - 0.15009 * v(vhv)
    while k < windows
      let w_from = t_vout + k * window
      let w_to = w_from + window
      meas tran w_mean avg v(vhv) from=$&w_from to=$&w_to
      meas tran w_tap avg tap_error from=$&w_from to=$&w_to
      let w_tap_mv = w_tap * 1e3
      let w_at = (w_from - t_vout) * 1e6
      echo "window $&w_at us: vhv_mean $&w_mean V, tap error $&w_tap_mv mV"
      if k eq 0
        let vhv_mean_first = w_mean
      end
      let vhv_mean_last = w_mean
      let k = k + 1
    end
    meas tran vhv_min_pulse min v(vhv) from=$&t_vout
    meas tran vhv_max_pulse max v(vhv) from=$&t_vout
    let vhv_drift_mv = 1e3 * abs(vhv_mean_last - vhv_mean_first)
    echo "vhv_mean_first = $&vhv_mean_first"
    echo "vhv_mean_last = $&vhv_mean_last"
    echo "vhv_drift_mv = $&vhv_drift_mv"
    echo "vhv_min_pulse = $&vhv_min_pulse"
    echo "vhv_max_pulse = $&vhv_max_pulse"
    let done = 1
  end
end
let ok = done & (fault_max lt vccd_half)
echo "ok = $&ok"
echo "vhv_peak = $&vhv_peak"
.endc
.end
