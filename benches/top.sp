hoylift whole-IP bench: start-up, ready, regulation with the switch open, switch closing, regulation with it closed, opening
.include ../spice/hoylift.spice

* supplies ramp from zero so that every node starts from the trivial solution. RST_N is released two
* clock periods after the ramp, once the input buffers and shifters have seen full rails, and EN two
* periods later, after the reset synchroniser.
.param t_ramp=0.3u t_rst=0.4u t_en=0.5u

* supplies
vddio_src vddio_s 0 pwl(0 0 {t_ramp} {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1

* reference, a few kilohms of source
vref_src vref_s 0 {vref}
rref vref_s vref 5k

* logic inputs through 50 ohm with 1 ns edges
vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vccd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vccd})
ren en_s en 50

xdut vddio 0 vccd clk rst_n en prog ready fault vref vhv vout hoylift

* loads: 20 pF and 10 uA at VHV (the sink fades below 0.5 V), 5 pF more on VOUT
cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
cvout vout 0 5p
cready ready 0 10f
cfault fault 0 10f

* program command
* Each window is placed a set time after the event that opens it, so a slower start-up or switch
* moves the windows instead of failing the run. The timers count 1 V per microsecond from the
* first rise of READY and from the first crossing of 7.6 V by VOUT with PROG high. PROG rises
* when the open window closes and falls when the closed window closes.
.param open_settle=0.3u open_length=0.6u closed_settle=0.4u closed_length=0.6u after_settle=0.3u after_length=0.4u
.csparam open_settle={open_settle} open_length={open_length} closed_settle={closed_settle} closed_length={closed_length}
.csparam after_settle={after_settle} after_length={after_length}
cready_since ready_since 0 1p
rready_since ready_since 0 1e12
bready_since 0 ready_since i = (v(ready) > {vccd/2} || v(ready_since) > 1m) ? 1u : 0
cvout_since vout_since 0 1p
rvout_since vout_since 0 1e12
bvout_since 0 vout_since i = ((v(prog) > {vccd/2} && v(vout) > 7.6) || v(vout_since) > 1m) ? 1u : 0
bprog prog_s 0 v = {vccd} * min(1, max(0, 1000 * (v(ready_since) - {(open_settle+open_length)*1e6})))
+ * (1 - min(1, max(0, 1000 * (v(vout_since) - {(closed_settle+closed_length)*1e6}))))
rprog prog_s prog 50

* bypass, chgtol and gmin cut the cost of a run by about half; the figures agree with a run at the
* default tolerances within their ripple (doc/simulation.rst). trtol stays tight, since a coarse
* step flips the comparator's latch near its threshold.
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10

* the run stops when the last window closes; the hard end leaves room for a 10 us start-up and a 3 us switch
.param t_hard_end=19u
.param tmax=2n
.tran 0.5n {t_hard_end} 0 {tmax}

.control
set num_threads=1
save v(vhv) v(vout) v(xdut.gp) v(ready) v(fault) v(en) v(prog) v(vccd) i(vddio_src) i(vccd_src) v(ready_since) v(vout_since)

* stop a little after the last window, whose start is taken from PROG at the pin
let stop_at = (closed_settle + closed_length + after_settle + after_length) * 1e6 + 0.02
stop when v(vout_since) > $&stop_at
run
rusage time tranpoints traniter accept rejected

let last = length(time) - 1
let t_end = time[last]
let vccd_half = 0.5 * v(vccd)[last]
meas tran t_en when v(en)=$&vccd_half rise=1
meas tran vhv_peak max v(vhv)
meas tran fault_max max v(fault)
meas tran ready_max max v(ready)
meas tran prog_max max v(prog)
let open_done = 0
let closed_done = 0
let ok = 0

* start-up
if vhv_peak gt 7.6
  meas tran t_up when v(vhv)=7.6 rise=1
  let t_startup_us = (t_up - t_en) * 1e6
  echo "t_startup_us = $&t_startup_us"
end

* switch open, after READY
if ready_max gt vccd_half
  meas tran t_ready when v(ready)=$&vccd_half rise=1
  let open_from = t_ready + open_settle
  let open_to = open_from + open_length
  if t_end ge open_to
    meas tran ripple_open pp v(vhv) from=$&open_from to=$&open_to
    meas tran vhv_mean_open avg v(vhv) from=$&open_from to=$&open_to
    let open_done = 1
  end
end

* switch gate before the command
let t_prog = t_end
if prog_max gt vccd_half
  meas tran t_prog when v(prog)=$&vccd_half rise=1
end
let sw_vsg = v(vhv) - v(xdut.gp)
meas tran sw_vsg_early_max max sw_vsg from=0 to=$&t_prog

* switch closed, after VOUT reaches 7.6 V
if prog_max gt vccd_half
  meas tran vout_max max v(vout) from=$&t_prog
  if vout_max gt 7.6
    meas tran t_vout when v(vout)=7.6 rise=1 from=$&t_prog
    let t_switch_us = (t_vout - t_prog) * 1e6
    echo "t_switch_us = $&t_switch_us"
    let closed_from = t_vout + closed_settle
    let closed_to = closed_from + closed_length
    if t_end ge closed_to
      meas tran ripple_closed pp v(vhv) from=$&closed_from to=$&closed_to
      meas tran vhv_mean avg v(vhv) from=$&closed_from to=$&closed_to
      let i_supply = -(i(vddio_src) + i(vccd_src))
      meas tran i_supply_avg avg i_supply from=$&closed_from to=$&closed_to
      let idd_ma = i_supply_avg * 1e3
      meas tran ready_end find v(ready) at=$&closed_to
      meas tran vout_end find v(vout) at=$&closed_to
      let ok = (ready_end gt vccd_half) & (fault_max lt vccd_half) & (vout_end gt 7.6)
      let closed_done = 1
    end
  end
end

* switch open again, after PROG falls
if closed_done
  let prog_end = v(prog)[last]
  if prog_end lt vccd_half
    meas tran t_prog_off when v(prog)=$&vccd_half fall=1 from=$&t_prog
    let after_from = t_prog_off + after_settle
    let after_to = after_from + after_length
    if t_end ge after_to
      meas tran vhv_mean_after avg v(vhv) from=$&after_from to=$&after_to
      echo "vhv_mean_after = $&vhv_mean_after"
    end
  end
end

echo "ok = $&ok"
echo "vhv_peak = $&vhv_peak"
echo "sw_vsg_early_max = $&sw_vsg_early_max"
if open_done
  echo "vhv_mean_open = $&vhv_mean_open"
  echo "ripple_open = $&ripple_open"
end
if closed_done
  echo "vhv_mean = $&vhv_mean"
  echo "ripple_closed = $&ripple_closed"
  echo "idd_ma = $&idd_ma"
end
if open_done & closed_done
  let ripple_pp = max(ripple_open, ripple_closed)
  echo "ripple_pp = $&ripple_pp"
end

* waveform tables for the datasheet, written after every figure
* The run is interpolated onto a 10 ns grid (top_waves.txt) and the closed window onto a 0.5 ns grid
* (top_window.txt) in a plot of their own, to keep the files small without touching the measures.
let wave_points = floor(t_end / 10n) + 1
set wave_points = "$&wave_points"
let window_points = 0
let window_from = 0
if closed_done
  let window_points = floor(closed_length / 0.5n + 0.5) + 1
  let window_from = closed_from
end
set window_points = "$&window_points"
set window_from = "$&window_from"
set run_plot = $curplot
set wr_singlescale
set wr_vecnames
setplot new
let time = vector($wave_points) * 10n
settype time time
setscale time
let vhv = interpolate({$run_plot}.v(vhv))
let vout = interpolate({$run_plot}.v(vout))
let en = interpolate({$run_plot}.v(en))
let prog = interpolate({$run_plot}.v(prog))
let ready = interpolate({$run_plot}.v(ready))
wrdata top_waves.txt vhv vout en prog ready
if $window_points > 0
  setplot new
  let time = $window_from + vector($window_points) * 0.5n
  settype time time
  setscale time
  let vhv = interpolate({$run_plot}.v(vhv))
  let vout = interpolate({$run_plot}.v(vout))
  wrdata top_window.txt vhv vout
end
setplot $run_plot
.endc
.end
