clock_comparator: skip-loop clock driver, phase drivers and comparator into both pump branches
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

* Tighter truncation control: with the default, a step longer than twice the latch's regeneration
* time flips the sign of its differential under the trapezoidal rule, and decisions near the
* threshold then follow the time grid instead of the input.
option trtol=2

save v(fb_src) v(ref_src) v(ph1) v(ph2) v(sample) v(dec) v(vhv_ok) v(vfb) v(vref) v(arm) v(en) v(vsupply)
save v(clk) v(p1) v(p2) v(vhv) v(xdrv.w) v(xdrv.wb) v(xdrv.late_b) v(xdrv.sample_rc) v(xdrv.sel) v(xdrv.sel_b) v(xdrv.fire_b) v(xdrv.last) v(xdrv.last_b) v(xcmp.out_fb) v(xcmp.out_ref) v(xcmp.gate_fb) v(xcmp.gate_ref) vidrv#branch viph#branch vicmp#branch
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
echo "pulses_ok = $&ok"
echo "pulses_ph1 = $&n1"
echo "pulses_ph2 = $&n2"
echo "overlap_ns = $&overlap"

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
echo "dead_time_min_ns = $&dmin"
echo "dead_time_max_ns = $&dmax"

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
echo "edge_max_ns = $&emax"
echo "edge_min_ns = $&emin"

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
echo "dead_time_10pct_min_ns = $&d10"

* lift of the low phase while the other one is high
let low = (v(ph1) lt v(ph2)) * v(ph1) + (v(ph2) le v(ph1)) * v(ph2)
meas tran lift max low from=120n to=2090n
let liftpct = lift/vd*100
echo "low_phase_lift_pct = $&liftpct"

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
echo "decisions_changed = $&nd"
echo "t_decision_ns = $&tdec"
echo "decision_slack_ns = $&slack"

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
echo "samples = $&ns"
let odmin = odmin*1e3
echo "overdrive_min_mv = $&odmin"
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
echo "t_sample_ns = $&tsd"

* delay nodes: CLK rising to late_b falling, and w rising to sample_rc falling, at VDDIO / 2
meas tran tlate when v(xdrv.late_b)=$&mid fall=1 td=$&tedge0
meas tran twin when v(xdrv.w)=$&mid rise=1 td=$&tedge0
meas tran trc when v(xdrv.sample_rc)=$&mid fall=1 td=$&twin
let dwin = (tlate - tedge0)*1e9
let dsmp = (trc - twin)*1e9
echo "window_delay_ns = $&dwin"
echo "sample_delay_ns = $&dsmp"
echo "sample_width_ns = $&tsw"
echo "samples_resolved = $&no"
echo "t_resolve_max_ns = $&tres"

* pulses after the first high decision of the upward ramp
meas tran thigh when v(dec)=$&mid rise=1 td=800n
let win = (tm gt thigh) * (tm lt 1600n)
let after = floor(mean(((e1 gt 0.5) + (e2 gt 0.5)) * win)*(n-1) + 0.5)
echo "pulses_after_high = $&after"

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
echo "step_low_decisions = $&nlow"
echo "step_pulses_ok = $&sok"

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
echo "select_changes = $&nsel"
echo "select_setup_ns = $&setup"
echo "select_hold_ns = $&hold"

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
echo "vhv_ok_ok = $&ok2"

* kickback, peak to peak while the inputs are held
meas tran fb1 pp v(vfb) from=250n to=400n
meas tran fb2 pp v(vfb) from=800n to=900n
meas tran ref1 pp v(vref) from=250n to=400n
meas tran ref2 pp v(vref) from=800n to=900n
let kfb = fb1*1e3
if fb2 > fb1
  let kfb = fb2*1e3
end
let kref = ref1*1e3
if ref2 > ref1
  let kref = ref2*1e3
end
echo "kickback_vfb_mv = $&kfb"
echo "kickback_vref_mv = $&kref"

* disturbance left at each sampling instant while the inputs are held
let kres = 0
let k = 1
while k <= ns
  meas tran tsmp when v(sample)=$&mid rise=$&k
  if (tsmp > 250n & tsmp < 400n) | (tsmp > 800n & tsmp < 900n)
    meas tran vfb_s find v(vfb) at=$&tsmp
    meas tran fbsrc_s find v(fb_src) at=$&tsmp
    meas tran vref_s find v(vref) at=$&tsmp
    meas tran refsrc_s find v(ref_src) at=$&tsmp
    let dfb = abs(vfb_s - fbsrc_s)
    let dref = abs(vref_s - refsrc_s)
    if dfb > kres
      let kres = dfb
    end
    if dref > kres
      let kres = dref
    end
  end
  let k = k + 1
end
let kres = kres*1e3
echo "kickback_at_sample_mv = $&kres"

* poly resistor operating point at the comparator inputs
meas tran gfb0 find v(xcmp.gate_fb) at=1n
meas tran fb0 find v(vfb) at=1n
meas tran gref0 find v(xcmp.gate_ref) at=1n
meas tran ref0 find v(vref) at=1n
let rop = abs(gfb0 - fb0)
if abs(gref0 - ref0) > rop
  let rop = abs(gref0 - ref0)
end
let rop = rop*1e3
echo "input_resistor_drop_mv = $&rop"

* supply currents: all skipped, and every slot fired
meas tran idrv_skip avg vidrv#branch from=250n to=400n
meas tran idrv_fire avg vidrv#branch from=800n to=900n
meas tran iph_skip avg viph#branch from=250n to=400n
meas tran iph_fire avg viph#branch from=800n to=900n
meas tran icmp avg vicmp#branch from=250n to=400n
let iskip = idrv_skip*1e6
let ifire = idrv_fire*1e6
let iphskip = iph_skip*1e6
let iphfire = iph_fire*1e6
let icmp_ua = icmp*1e6
let qpulse = (iph_fire - iph_skip)*25n*1e12
echo "idd_driver_skip_ua = $&iskip"
echo "idd_driver_fire_ua = $&ifire"
echo "idd_phase_skip_ua = $&iphskip"
echo "idd_phase_fire_ua = $&iphfire"
echo "q_phase_pulse_pc = $&qpulse"
echo "idd_comparator_ua = $&icmp_ua"

* cost of the run
rusage all
.endc
.end
