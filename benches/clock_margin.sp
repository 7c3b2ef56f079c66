clock_margin: skip loop with the clock driver's window and sample delays each 10 % short and long
.include ../spice/pump_branch_wells.spice

.param tmax=0.5n

* delay scales of the clock driver, 1 as designed
.param window_scale=1 sample_scale=1

* supplies, one per block so that each current is seen apart
vsupply vsupply 0 {vdd}
vidrv vsupply drv_sense 0
rdrv drv_sense vdd_drv 1
viph vsupply ph_sense 0
rph ph_sense vdd_ph 1
vicmp vsupply cmp_sense 0
rcmp cmp_sense vdd_cmp 1
vipump vsupply pump_sense 0
rpump pump_sense vdd_pump 1

* clock, enable and arm through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 112n 0 113n {vdd} 2100n {vdd} 2101n 0)
ren en_src en 50
varm arm_src 0 pwl(0 0 100n 0 101n {vdd} 1400n {vdd} 1401n 0 1450n 0 1451n {vdd})
rarm arm_src arm 50

* reference through 5 kohm, divider tap through 2 kohm with its 10 pF
vref ref_src 0 {vref}
rref ref_src vref 5k

* No sample may fall within a few millivolts of VREF, or the decision follows the time step
* rather than the input. The comparator's gates saw the source 24 to 25.5 ns late (2 kohm and
* 10 pF, then the earlier NMOS input switches), and the stimulus keeps that timing with the input
* followers. Each ramp (1.2 mV/ns) puts their crossing about 2 ns before a raw edge, and each
* step comes 4.5 ns after a raw edge, so that the gates cross about 2.5 ns before the next one.
* The single high and the single low decision get a larger step, since the next step starts before
* their sample. overdrive_min_mv shows the margin that this leaves.
vfb fb_src 0 pwl(0 1.25 517.1n 1.25 600.4n 1.15 992.1n 1.15 1075.4n 1.25 1692.1n 1.25 1775.4n 1.15
+ 1914.5n 1.15 1915.5n 1.3 1939.5n 1.3 1940.5n 1.15 1989.5n 1.15 1990.5n 1.25 2039.5n 1.25
+ 2040.5n 1.1 2064.5n 1.1 2065.5n 1.25 2200n 1.25)
rfb fb_src vfb 2k
cfb vfb 0 10p

xdrv clk en dec p1 p2 sample vdd_drv 0 clock_driver window_scale={window_scale} sample_scale={sample_scale}
xph1 p1 ph1 vdd_ph 0 phase_driver
xph2 p2 ph2 vdd_ph 0 phase_driver
xcmp vfb vref sample arm dec vhv_ok vdd_cmp 0 comparator

* both pump branches into VHV, held near 7.5 V by a large capacitor and a 1 kohm source
xpump_a ph1 ph2 vdd_pump vhv 0 pump_branch_wells
xpump_b ph2 ph1 vdd_pump vhv 0 pump_branch_wells
vhv_src vhv_s 0 7.5
rhv vhv_s vhv 1k
chold vhv 0 1n
cvhv vhv 0 20p
ihv vhv 0 10u

* wiring
cwsample sample 0 50f
cwdec dec 0 20f

.tran 0.05n 2200n 0 {tmax}

.control
set num_threads=1

save v(fb_src) v(ref_src) v(ph1) v(ph2) v(sample) v(dec) v(vhv_ok) v(vfb) v(vref) v(arm) v(en) v(vsupply)
save v(clk) v(p1) v(p2) v(vhv) v(xdrv.w) v(xdrv.wb) v(xdrv.late_b) v(xdrv.sample_rc) v(xdrv.sel) v(xdrv.sel_b) v(xdrv.fire_b) v(xdrv.last) v(xdrv.last_b) v(xcmp.out_fb) v(xcmp.out_ref) v(xcmp.gate_fb) v(xcmp.gate_ref) vidrv#branch viph#branch vicmp#branch

* cases: each delay of the clock driver 10 % short and 10 % long, the other one as designed
set window_list = ( 1 0.9 1.1 1 1 )
set sample_list = ( 1 1 1 0.9 1.1 )
set caseno = 1
set margin_failures = 0
set worst_dead_min = 10
set worst_dead_max = 0
set worst_dead_10pct = 10
set worst_slack = 100
set worst_setup = 100
set worst_hold = 100
set worst_sample_min = 100
set worst_sample_max = 0
foreach cname nominal window_short window_long sample_short sample_long

* every vector of the last case goes, so that a measure that fails cannot keep its old value
destroy all
alterparam window_scale = $window_list[$caseno]
alterparam sample_scale = $sample_list[$caseno]
reset

* Tighter truncation control, set again after each reset: with the default, a step longer than
* twice the latch's regeneration time flips the sign of its differential under the trapezoidal
* rule, and decisions near the threshold then follow the time grid instead of the input.
option trtol=2
run


let vd = v(vsupply)[0]
let mid = 0.5*vd
let lo = 0.1*vd
let hi = 0.9*vd
let n = length(time)
let tm = time[1,n-1]

* phase edges
let a1 = v(ph1) gt mid
let a2 = v(ph2) gt mid
let e1 = a1[1,n-1] - a1[0,n-2]
let e2 = a2[1,n-1] - a2[0,n-2]
let n1 = floor(mean(e1 gt 0.5)*(n-1) + 0.5)
let n2 = floor(mean(e2 gt 0.5)*(n-1) + 0.5)
let m1 = floor(mean(e1 lt -0.5)*(n-1) + 0.5)
let m2 = floor(mean(e2 lt -0.5)*(n-1) + 0.5)
let t1r = vector(n1+1)
let t2r = vector(n2+1)
let t1f = vector(m1+1)
let t2f = vector(m2+1)
let k = 1
while k <= n1
  meas tran tx when v(ph1)=$&mid rise=$&k
  let t1r[k-1] = tx
  let k = k + 1
end
let k = 1
while k <= n2
  meas tran tx when v(ph2)=$&mid rise=$&k
  let t2r[k-1] = tx
  let k = k + 1
end
let k = 1
while k <= m1
  meas tran tx when v(ph1)=$&mid fall=$&k
  let t1f[k-1] = tx
  let k = k + 1
end
let k = 1
while k <= m2
  meas tran tx when v(ph2)=$&mid fall=$&k
  let t2f[k-1] = tx
  let k = k + 1
end

* strict alternation, PH1 first, nothing while EN is low
let ok = 1
if n1 < 2
  let ok = 0
end
if (n1 - n2) > 1 | (n1 - n2) < 0 | n1 ne m1 | n2 ne m2
  let ok = 0
end
let k = 0
while k < n2
  if t2r[k] <= t1r[k]
    let ok = 0
  end
  if k + 1 < n1
    if t1r[k+1] <= t2r[k]
      let ok = 0
    end
  end
  let k = k + 1
end
if t1r[0] < 113n | t1f[m1-1] > 2110n | t2f[m2-1] > 2110n
  let ok = 0
end
let both = (v(ph1) gt lo) * (v(ph2) gt lo)
let overlap = mean(both)*(time[n-1]-time[0])*1e9
echo "{$cname}_pulses_ok = $&ok"
echo "{$cname}_pulses_ph1 = $&n1"
echo "{$cname}_pulses_ph2 = $&n2"
echo "{$cname}_overlap_ns = $&overlap"

* dead time between one phase falling and the other rising in the next slot
let dmin = 1
let dmax = 0
let k = 0
while k < n2
  let gap = t2r[k] - t1f[k]
  if gap > 0 & gap < 10n
    if gap < dmin
      let dmin = gap
    end
    if gap > dmax
      let dmax = gap
    end
  end
  if k + 1 < n1
    let gap = t1r[k+1] - t2f[k]
    if gap > 0 & gap < 10n
      if gap < dmin
        let dmin = gap
      end
      if gap > dmax
        let dmax = gap
      end
    end
  end
  let k = k + 1
end
let dmin = dmin*1e9
let dmax = dmax*1e9
echo "{$cname}_dead_time_min_ns = $&dmin"
echo "{$cname}_dead_time_max_ns = $&dmax"

* phase edges, 10 to 90 percent, each taken from 2 ns before its mid crossing, because the
* pump lifts the low phase by a few hundred millivolts while the other one rises
let emax = 0
let emin = 1
let k = 0
while k < n1 - 1
  let tb = t1r[k] - 2n
  meas tran tx trig v(ph1) val=$&lo rise=1 td=$&tb targ v(ph1) val=$&hi rise=1 td=$&tb
  if tx > emax
    let emax = tx
  end
  if tx < emin
    let emin = tx
  end
  let tb = t1f[k] - 2n
  meas tran tx trig v(ph1) val=$&hi fall=1 td=$&tb targ v(ph1) val=$&lo fall=1 td=$&tb
  if tx > emax
    let emax = tx
  end
  if tx < emin
    let emin = tx
  end
  let k = k + 1
end
let k = 0
while k < n2 - 1
  let tb = t2r[k] - 2n
  meas tran tx trig v(ph2) val=$&lo rise=1 td=$&tb targ v(ph2) val=$&hi rise=1 td=$&tb
  if tx > emax
    let emax = tx
  end
  if tx < emin
    let emin = tx
  end
  let tb = t2f[k] - 2n
  meas tran tx trig v(ph2) val=$&hi fall=1 td=$&tb targ v(ph2) val=$&lo fall=1 td=$&tb
  if tx > emax
    let emax = tx
  end
  if tx < emin
    let emin = tx
  end
  let k = k + 1
end
let emax = emax*1e9
let emin = emin*1e9
echo "{$cname}_edge_max_ns = $&emax"
echo "{$cname}_edge_min_ns = $&emin"

* dead time at 10 percent: the falling phase down to 10 % before the other one passes 10 %
let d10 = 1
let k = 0
while k < n2
  let tb = t1f[k] - 3n
  meas tran tlo when v(ph1)=$&lo fall=1 td=$&tb
  let tb = t2r[k] - 3n
  meas tran tro when v(ph2)=$&lo rise=1 td=$&tb
  if tro - tlo < d10
    let d10 = tro - tlo
  end
  if k + 1 < n1
    let tb = t2f[k] - 3n
    meas tran tlo when v(ph2)=$&lo fall=1 td=$&tb
    let tb = t1r[k+1] - 3n
    meas tran tro when v(ph1)=$&lo rise=1 td=$&tb
    if tro - tlo < d10
      let d10 = tro - tlo
    end
  end
  let k = k + 1
end
let d10 = d10*1e9
echo "{$cname}_dead_time_10pct_min_ns = $&d10"

* lift of the low phase while the other one is high
let low = (v(ph1) lt v(ph2)) * v(ph1) + (v(ph2) le v(ph1)) * v(ph2)
meas tran lift max low from=120n to=2090n
let liftpct = lift/vd*100
echo "{$cname}_low_phase_lift_pct = $&liftpct"

* decisions: each change of DEC against its sample and the next retiming edge
let d = v(dec) gt mid
let ed = d[1,n-1] - d[0,n-2]
let nd_r = floor(mean((ed gt 0.5) * (tm gt 100n))*(n-1) + 0.5)
let nd_f = floor(mean((ed lt -0.5) * (tm gt 100n))*(n-1) + 0.5)
let tdec = 0
let slack = 1
let k = 1
while k <= nd_r + nd_f
  if k <= nd_r
    meas tran tset when v(dec)=$&hi rise=$&k td=100n
  else
    let kf = k - nd_r
    meas tran tset when v(dec)=$&lo fall=$&kf td=100n
  end
  let tback = tset - 20n
  meas tran tsmp when v(sample)=$&mid rise=1 td=$&tback
  meas tran tedge when v(xdrv.w)=$&mid fall=1 td=$&tset
  if (tset - tsmp) > tdec
    let tdec = tset - tsmp
  end
  if (tedge - tset) < slack
    let slack = tedge - tset
  end
  let k = k + 1
end
let tdec = tdec*1e9
let slack = slack*1e9
let nd = nd_r + nd_f
echo "{$cname}_decisions_changed = $&nd"
echo "{$cname}_t_decision_ns = $&tdec"
echo "{$cname}_decision_slack_ns = $&slack"

* latch resolution on every sample
let sa = v(sample) gt mid
let es = sa[1,n-1] - sa[0,n-2]
let ns = floor(mean((es gt 0.5) * (tm lt 2150n))*(n-1) + 0.5)
let outs = v(xcmp.out_fb) + v(xcmp.out_ref)
let gdiff = abs(v(xcmp.gate_fb) - v(xcmp.gate_ref))
let odmin = 1
let no = 0
let tres = 0
let k = 1
while k <= ns
  meas tran tsmp when v(sample)=$&mid rise=$&k
  meas tran od find gdiff at=$&tsmp
  if od < odmin
    let odmin = od
  end
  meas tran tsmpf when v(sample)=$&mid fall=1 td=$&tsmp
  meas tran tout when outs=$&mid rise=1 td=$&tsmp
  if (tout - tsmp) > tres
    let tres = tout - tsmp
  end
  if tout < tsmpf
    let no = no + 1
  end
  let k = k + 1
end
let tres = tres*1e9
echo "{$cname}_samples = $&ns"
let odmin = odmin*1e3
echo "{$cname}_overdrive_min_mv = $&odmin"
* sample delay from the raw edge, after a rising and after a falling clock edge
meas tran tedge0 when v(clk)=$&mid rise=5
meas tran tsmp0 when v(sample)=$&mid rise=1 td=$&tedge0
meas tran tsmp1 when v(sample)=$&mid fall=1 td=$&tsmp0
meas tran tedge2 when v(clk)=$&mid fall=5
meas tran tsmp2 when v(sample)=$&mid rise=1 td=$&tedge2
let tsd = (tsmp0 - tedge0)*1e9
if (tsmp2 - tedge2)*1e9 > tsd
  let tsd = (tsmp2 - tedge2)*1e9
end
let tsw = (tsmp1 - tsmp0)*1e9
echo "{$cname}_t_sample_ns = $&tsd"

* delay nodes: CLK rising to late_b falling, and w rising to sample_rc falling, at VDDIO / 2
meas tran tlate when v(xdrv.late_b)=$&mid fall=1 td=$&tedge0
meas tran twin when v(xdrv.w)=$&mid rise=1 td=$&tedge0
meas tran trc when v(xdrv.sample_rc)=$&mid fall=1 td=$&twin
let dwin = (tlate - tedge0)*1e9
let dsmp = (trc - twin)*1e9
echo "{$cname}_window_delay_ns = $&dwin"
echo "{$cname}_sample_delay_ns = $&dsmp"
echo "{$cname}_sample_width_ns = $&tsw"
echo "{$cname}_samples_resolved = $&no"
echo "{$cname}_t_resolve_max_ns = $&tres"

* pulses after the first high decision of the upward ramp
meas tran thigh when v(dec)=$&mid rise=1 td=800n
let win = (tm gt thigh) * (tm lt 1600n)
let after = floor(mean(((e1 gt 0.5) + (e2 gt 0.5)) * win)*(n-1) + 0.5)
echo "{$cname}_pulses_after_high = $&after"

* each short run of low decisions at the end fires one pulse per low decision
let nstep = floor(mean((ed lt -0.5) * (tm gt 1880n) * (tm lt 2090n))*(n-1) + 0.5)
let sok = 1
let nlow = 0
let k = 1
while k <= nstep
  meas tran tlow when v(dec)=$&mid fall=$&k td=1880n
  meas tran thi when v(dec)=$&mid rise=1 td=$&tlow
  let wstep = (tm gt tlow) * (tm lt thi)
  let np = floor(mean(((e1 gt 0.5) + (e2 gt 0.5)) * wstep)*(n-1) + 0.5)
  let nl = floor((thi - tlow)/25n + 0.5)
  let nlow = nlow + nl
  if np ne nl
    let sok = 0
  end
  let k = k + 1
end
echo "{$cname}_step_low_decisions = $&nlow"
echo "{$cname}_step_pulses_ok = $&sok"

* select latch: sel and sel_b settle before the window closes (setup), and last and last_b move
* only after wb has closed the latch (hold)
let setup = 1
let hold = 1
let nsel = 0
let live = tm gt 120n
let sl = v(xdrv.sel) gt mid
let slb = v(xdrv.sel_b) gt mid
let la = v(xdrv.last) gt mid
let lab = v(xdrv.last_b) gt mid
let c_sel = floor(mean(abs(sl[1,n-1] - sl[0,n-2]) * live)*(n-1) + 0.5)
let c_selb = floor(mean(abs(slb[1,n-1] - slb[0,n-2]) * live)*(n-1) + 0.5)
let c_last = floor(mean(abs(la[1,n-1] - la[0,n-2]) * live)*(n-1) + 0.5)
let c_lastb = floor(mean(abs(lab[1,n-1] - lab[0,n-2]) * live)*(n-1) + 0.5)
let k = 1
while k <= c_sel
  meas tran ts when v(xdrv.sel)=$&mid cross=$&k td=120n
  if ts < 2095n
    meas tran twn when v(xdrv.w)=$&mid rise=1 td=$&ts
    if (twn - ts) < setup
      let setup = twn - ts
    end
    let nsel = nsel + 1
  end
  let k = k + 1
end
let k = 1
while k <= c_selb
  meas tran ts when v(xdrv.sel_b)=$&mid cross=$&k td=120n
  if ts < 2095n
    meas tran twn when v(xdrv.w)=$&mid rise=1 td=$&ts
    if (twn - ts) < setup
      let setup = twn - ts
    end
  end
  let k = k + 1
end
let k = 1
while k <= c_last
  meas tran tl when v(xdrv.last)=$&mid cross=$&k td=120n
  if tl < 2095n
    let tback = tl - 25n
    meas tran twb when v(xdrv.wb)=$&mid fall=1 td=$&tback
    if (tl - twb) < hold
      let hold = tl - twb
    end
  end
  let k = k + 1
end
let k = 1
while k <= c_lastb
  meas tran tl when v(xdrv.last_b)=$&mid cross=$&k td=120n
  if tl < 2095n
    let tback = tl - 25n
    meas tran twb when v(xdrv.wb)=$&mid fall=1 td=$&tback
    if (tl - twb) < hold
      let hold = tl - twb
    end
  end
  let k = k + 1
end
let setup = setup*1e9
let hold = hold*1e9
echo "{$cname}_select_changes = $&nsel"
echo "{$cname}_select_setup_ns = $&setup"
echo "{$cname}_select_hold_ns = $&hold"

* ready flag, set in the same latch event as the first high decision, so it may lead DEC by
* a few picoseconds
let ok2 = 1
let tearly = thigh - 1n
meas tran vok_early max v(vhv_ok) from=0 to=$&tearly
if vok_early > mid
  let ok2 = 0
end
let f = v(vhv_ok) gt mid
let ef = f[1,n-1] - f[0,n-2]
let nf_r = floor(mean((ef gt 0.5) * (tm lt 1900n))*(n-1) + 0.5)
let nf_f = floor(mean((ef lt -0.5) * (tm lt 1900n))*(n-1) + 0.5)
if nf_r ne 1 | nf_f ne 1
  let ok2 = 0
else
  meas tran tokr when v(vhv_ok)=$&mid rise=1
  meas tran tokf when v(vhv_ok)=$&mid fall=1
  meas tran tarmf when v(arm)=$&mid fall=1 td=200n
  if (tokr - thigh) > 25n | (tokr - thigh) < -1n
    let ok2 = 0
  end
  if (tokf - tarmf) > 10n | (tokf - tarmf) < 0
    let ok2 = 0
  end
end
meas tran thigh2 when v(dec)=$&mid rise=1 td=1900n
let tlate = thigh2 - 1n
meas tran vok_late max v(vhv_ok) from=1460n to=$&tlate
meas tran vok_end find v(vhv_ok) at=2090n
if vok_late > mid | vok_end < mid
  let ok2 = 0
end
echo "{$cname}_vhv_ok_ok = $&ok2"

* case verdict: function, every decision sampled and resolved in time, dead time within 1 to
* 3 ns, no overlap while the phases switch, both latches with positive setup and hold
let case_ok = ok * sok * (after eq 0) * ok2 * (no eq ns) * (dmin ge 1) * (dmax le 3) * (d10 gt 0)
let case_ok = case_ok * (slack gt 0) * (setup gt 0) * (hold gt 0)
echo "{$cname}_ok = $&case_ok"
let failures = $margin_failures + 1 - case_ok
set margin_failures = "$&failures"

* worst case over the cases
if dmin < $worst_dead_min
  set worst_dead_min = "$&dmin"
end
if dmax > $worst_dead_max
  set worst_dead_max = "$&dmax"
end
if d10 < $worst_dead_10pct
  set worst_dead_10pct = "$&d10"
end
if slack < $worst_slack
  set worst_slack = "$&slack"
end
if setup < $worst_setup
  set worst_setup = "$&setup"
end
if hold < $worst_hold
  set worst_hold = "$&hold"
end
if tsd < $worst_sample_min
  set worst_sample_min = "$&tsd"
end
if tsd > $worst_sample_max
  set worst_sample_max = "$&tsd"
end

rusage all
let next = $caseno + 1
set caseno = "$&next"
end

echo "margin_cases = 5"
echo "margin_fails = $margin_failures"
echo "margin_dead_time_min_ns = $worst_dead_min"
echo "margin_dead_time_max_ns = $worst_dead_max"
echo "margin_dead_time_10pct_min_ns = $worst_dead_10pct"
echo "margin_decision_slack_ns = $worst_slack"
echo "margin_select_setup_ns = $worst_setup"
echo "margin_select_hold_ns = $worst_hold"
echo "margin_t_sample_min_ns = $worst_sample_min"
echo "margin_t_sample_max_ns = $worst_sample_max"
.endc
.end
