clock_powerup: clock driver states at power-up and at EN rising, from forced initial states

.param tmax=0.2n

* case settings, set by the control loop
.param hot=0 ramp=300n clk_dc=0 clk_run=1 t_en=510.5n wrong=1 t_stop=760n

* a hot start pins the states at the rails, a ramp from 0 V only tips them
.param ic_level={hot*vdd + (1-hot)*0.4}

* supply, either ramped from 0 V or present from the start (hot)
vsupply vsupply 0 pwl(0 {hot*vdd} {ramp} {vdd})
rdrv vsupply vdd_drv 1
rph vsupply vdd_ph 1

* clock, enable and decision follow the supply, through 50 ohm with 1 ns edges
vclk_unit clk_unit 0 pulse(0 1 10n 1n 1n 24n 50n)
bclk clk_src 0 v = v(vsupply) * ({clk_run} * v(clk_unit) + {clk_dc})
rclk clk_src clk 50
ven_unit en_unit 0 pwl(0 0 {t_en - 0.5n} 0 {t_en + 0.5n} 1)
ben en_src 0 v = v(vsupply) * v(en_unit)
ren en_src en 50
vdec dec_src 0 0
rdec dec_src dec 50

xdrv clk en dec p1 p2 sample vdd_drv 0 clock_driver
xph1 p1 ph1 vdd_ph 0 phase_driver
xph2 p2 ph2 vdd_ph 0 phase_driver

* loads: one phase's share of the pump, the comparator's clock inverters and wiring
cph1 ph1 0 13.3p
cph2 ph2 0 13.3p
csample sample 0 80f
cdec dec 0 20f

* every state node starts on the side given by wrong: 1 is fire and last set and P2 selected,
* 0 the state that EN low must leave
.ic v(xdrv.fire_m)={ic_level*wrong} v(xdrv.fire_b)={ic_level*(1-wrong)}
+ v(xdrv.last)={ic_level*wrong} v(xdrv.last_b)={ic_level*(1-wrong)}
+ v(xdrv.sel_m)={ic_level*(1-wrong)} v(xdrv.sel_b)={ic_level*wrong} v(xdrv.sel)={ic_level*(1-wrong)}

.tran 0.05n {t_stop} 0 {tmax}

.control
set num_threads=1
save v(vsupply) v(clk) v(en) v(p1) v(p2) v(ph1) v(ph2) v(xdrv.w)
save v(xdrv.fire_m) v(xdrv.fire_b) v(xdrv.last) v(xdrv.last_b) v(xdrv.sel_m) v(xdrv.sel) v(xdrv.sel_b)

* cases: supply ramped or hot, clock low, high or running, initial states wrong or right,
* EN rising at an offset after a rising clock edge (EN is still taken in that slot up to about
* 2 to 3 ns after it, and offsets of 24 and 49 ns fall 1 ns before the next edges)
compose c_hot values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose c_dc values 0 1 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose c_run values 0 0 1 0 0 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose c_wrong values 1 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose c_offset values 0 0 0 0 0 0 0 0 0 1 1.5 2 2.5 3 3.5 4 4.5 5 6 12 24 49
let ncase = length(c_hot)

* then EN at the instant the window closes: the offset at which the first pulse moves to the
* next slot is bisected to 5 ps, hot, with the clock running and the states wrong
let nbisect = 10
let early = 1
let late = 6
let close_width = 0
let close_first = 0

let fails = 0
let width_min = 1
let case = 0
while case < ncase + nbisect
  if case < ncase
    let h = c_hot[case]
    let d = c_dc[case]
    let r = c_run[case]
    let wr = c_wrong[case]
    let o = c_offset[case]
  else
    let h = 1
    let d = 0
    let r = 1
    let wr = 1
    let o = (early + late)/2
  end
  let off = o*1e-9
  if h > 0.5
    let te = 110.5e-9 + off
  else
    let te = 510.5e-9 + off
  end
  let ts = te + 250e-9
  alterparam hot = $&h
  alterparam clk_dc = $&d
  alterparam clk_run = $&r
  alterparam wrong = $&wr
  alterparam t_en = $&te
  alterparam t_stop = $&ts
  reset
  run

  let vd = v(vsupply)[length(v(vsupply))-1]
  let mid = 0.5*vd
  let lo = 0.1*vd
  let hi = 0.9*vd

  * states just before EN rises
  let tchk = te - 5e-9
  meas tran fire_b_0 find v(xdrv.fire_b) at=$&tchk
  meas tran last_0 find v(xdrv.last) at=$&tchk
  meas tran last_b_0 find v(xdrv.last_b) at=$&tchk
  meas tran sel_0 find v(xdrv.sel) at=$&tchk
  meas tran sel_b_0 find v(xdrv.sel_b) at=$&tchk
  meas tran sel_m_0 find v(xdrv.sel_m) at=$&tchk
  let states_ok = (fire_b_0 gt hi) * (last_0 lt lo) * (last_b_0 gt hi) * (sel_0 gt hi) * (sel_b_0 lt lo) * (sel_m_0 gt hi)

  * no phase moves once the supply is up and EN is low
  let tup = 300e-9
  if h > 0.5
    let tup = 5e-9
  end
  let tq = te - 1e-9
  meas tran ph_quiet1 max v(ph1) from=$&tup to=$&tq
  meas tran ph_quiet2 max v(ph2) from=$&tup to=$&tq
  let quiet_ok = (ph_quiet1 lt lo) * (ph_quiet2 lt lo)

  * after EN: PH1 first, then strict alternation, every pulse whole
  let n = length(time)
  let tm = time[1,n-1]
  let a1 = v(ph1) gt mid
  let a2 = v(ph2) gt mid
  let e1 = a1[1,n-1] - a1[0,n-2]
  let e2 = a2[1,n-1] - a2[0,n-2]
  let n1 = floor(mean((e1 gt 0.5) * (tm gt te))*(n-1) + 0.5)
  let n2 = floor(mean((e2 gt 0.5) * (tm gt te))*(n-1) + 0.5)
  let order_ok = 1
  let first_ns = 0
  let first_width_ns = 0
  if r > 0.5
    if n1 < 4 | (n1 - n2) > 1 | (n1 - n2) < 0
      let order_ok = 0
    end
    let k = 1
    while k <= n2
      let t1 = -1
      let t2 = -1
      let t1n = -1
      let w1 = -1
      let w2 = -1
      meas tran t1 when v(ph1)=$&mid rise=$&k td=$&te
      meas tran t2 when v(ph2)=$&mid rise=$&k td=$&te
      meas tran w1 trig v(ph1) val=$&mid rise=$&k td=$&te targ v(ph1) val=$&mid fall=1 td=$&t1
      if k < n2
        meas tran w2 trig v(ph2) val=$&mid rise=$&k td=$&te targ v(ph2) val=$&mid fall=1 td=$&t2
      end
      if t1 < 0 | t2 <= t1
        let order_ok = 0
      end
      if k < n1
        let kn = k + 1
        meas tran t1n when v(ph1)=$&mid rise=$&kn td=$&te
        if t1n <= t2
          let order_ok = 0
        end
      end
      if k = 1
        let first_ns = (t1 - te)*1e9
        let first_width_ns = w1*1e9
      end
      if w1 > 0 & w1 < width_min
        let width_min = w1
      end
      if w2 > 0 & w2 < width_min
        let width_min = w2
      end
      let k = k + 1
    end
  else
    if n1 > 0 | n2 > 0
      let order_ok = 0
    end
  end

  let case_ok = states_ok * quiet_ok * order_ok
  if case_ok < 0.5
    let fails = fails + 1
  end
  let fb = fire_b_0 gt mid
  let la = last_0 gt mid
  let se = sel_0 gt mid
  echo "case $&case hot $&h clk_dc $&d clk_run $&r wrong $&wr en_offset_ns $&o: fire_b $&fb last $&la sel $&se states_ok $&states_ok quiet_ok $&quiet_ok pulses $&n1 $&n2 order_ok $&order_ok first_ns $&first_ns first_width_ns $&first_width_ns"
  if case >= ncase
    if first_ns < 12
      let early = o
      let close_width = first_width_ns
      let close_first = first_ns
    else
      let late = o
    end
  end
  let case = case + 1
end

let width_min = width_min*1e9
let ncase = ncase + nbisect
echo "powerup_cases = $&ncase"
echo "powerup_fails = $&fails"
echo "pulse_width_min_ns = $&width_min"
echo "en_close_offset_ns = $&early"
echo "en_close_first_ns = $&close_first"
echo "en_close_width_ns = $&close_width"
.endc
.end
