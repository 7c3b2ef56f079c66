phase_driver bench: one phase driver into the phase line of both pump branches, pumping into 8.0 V
.include ../build/xschem/pump_branch.spice
.include ../spice/pump_branch_wells.spice

.param period=50n edge=1n width=22n
.param t_ramp=50n t_start=1.5u edges=10
.param t_stop={t_start + (edges + 1) * period}
.csparam period={period} t_start={t_start} edges={edges}

* supplies: the driver under test, the second driver, the clock inverters and the pump apart
vdut_src dut_s 0 pwl(0 0 {t_ramp} {vdd})
vidd dut_s dut_sense 0
rdut dut_sense vdd_dut 1
vother_src other_s 0 pwl(0 0 {t_ramp} {vdd})
rother other_s vdd_other 1
vclk_src clk_s 0 pwl(0 0 {t_ramp} {vdd})
rclk clk_s vdd_clk 1
vpump_src pump_s 0 pwl(0 0 {t_ramp} {vdd})
rpump pump_s vdd_pump 1

* clock driver output stages
* Each phase command comes from a small 5 V inverter fed through 50 ohm with 1 ns edges. Its
* PMOS stands for the clock driver's three 12 um PMOS in series.
vcmd1 cmd1_s 0 pulse({vdd} 0 5n {edge} {edge} {width} {period})
rcmd1 cmd1_s cmd1 50
vcmd2 cmd2_s 0 pulse({vdd} 0 {5n + period/2} {edge} {edge} {width} {period})
rcmd2 cmd2_s cmd2 50
xinv1p p1 cmd1 vdd_clk vdd_clk sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n p1 cmd1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv2p p2 cmd2 vdd_clk vdd_clk sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2n p2 cmd2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwp1 p1 0 20f
cwp2 p2 0 20f

* driver under test on PH1, its twin on PH2
xdut p1 out vdd_dut 0 phase_driver
xother p2 ph2 vdd_other 0 phase_driver

* PH1 carries PHA of branch A and PHB of branch B, through 50 fF of wire
viout out ph1 0
cwire ph1 0 50f
* the pump as a schematic, so with its bottom-plate and wire estimates
xpump_a ph1 ph2 vdd_pump vhv 0 pump_branch_wells estimates=1
xpump_b ph2 ph1 vdd_pump vhv 0 pump_branch_wells estimates=1
vhv vhv 0 pwl(0 0 0.5u 8.0)

* the pump's floating wells leave no usable operating point, so the run starts from zero
.tran 0.05n {t_stop} 0 0.5n uic

.control
set num_threads=1
save v(out) v(ph2) v(dut_s) i(vidd) i(viout)
run

let vd = v(dut_s)[length(time)-1]
let mid = 0.5*vd
let lo = 0.1*vd
let hi = 0.9*vd
let t_end = t_start + edges*period

* 10 to 90 % edges, each from 3 ns before its own mid crossing, since the pump lifts the low
* phase while the other one rises
let found = 0
let rise_max = 0
let fall_max = 0
let k = 1
while k <= edges
  let t_mid = -1
  let t_low = -1
  let t_high = -1
  meas tran t_mid when v(out)=$&mid rise=$&k td=$&t_start
  let t_back = t_mid - 3n
  meas tran t_low when v(out)=$&lo rise=1 td=$&t_back
  meas tran t_high when v(out)=$&hi rise=1 td=$&t_back
  if t_mid > 0 & t_low > 0 & t_high > t_mid & t_low < t_mid & t_mid < t_end
    let found = found + 1
    let rise_max = max(rise_max, t_high - t_low)
  end
  let t_mid = -1
  let t_low = -1
  let t_high = -1
  meas tran t_mid when v(out)=$&mid fall=$&k td=$&t_start
  let t_back = t_mid - 3n
  meas tran t_high when v(out)=$&hi fall=1 td=$&t_back
  meas tran t_low when v(out)=$&lo fall=1 td=$&t_back
  if t_mid > 0 & t_high > 0 & t_low > t_mid & t_high < t_mid & t_mid < t_end
    let found = found + 1
    let fall_max = max(fall_max, t_low - t_high)
  end
  let k = k + 1
end

* supply current over whole periods, and the part of it that never reaches the phase line
let idd_avg = -1
let out_avg = -1
meas tran idd_avg avg i(vidd) from=$&t_start to=$&t_end
let i_out_pos = i(viout) * (i(viout) gt 0)
meas tran out_avg avg i_out_pos from=$&t_start to=$&t_end

* lift of the low phase: the highest value of OUT while it is the lower phase
let lift = -1
let out_low = v(out) * (v(out) lt v(ph2))
meas tran lift max out_low from=$&t_start to=$&t_end

if found = 2 * edges & idd_avg > 0 & out_avg > 0 & lift > -1
  let t_rise_ns = rise_max * 1e9
  let t_fall_ns = fall_max * 1e9
  let idd_ua = idd_avg * 1e6
  let idd_cross_ua = (idd_avg - out_avg) * 1e6
  let lift_pct = 100 * lift / vd
  echo "t_rise_ns = $&t_rise_ns"
  echo "t_fall_ns = $&t_fall_ns"
  echo "idd_ua = $&idd_ua"
  echo "idd_cross_ua = $&idd_cross_ua"
  echo "low_lift_pct = $&lift_pct"
else
  echo "missing measure: $&found of 2 * $&edges edges, idd $&idd_avg, out $&out_avg, lift $&lift"
end
.endc
.end
