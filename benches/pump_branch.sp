pump_branch bench: one branch, VOUT held at 7.0 V and 8.0 V
.include ../spice/pump_branch_wells.spice

.param vout_low=7.0 vout_high=8.0
.param period=50n edge=2n width=20n

* supply through the bench's 1 ohm
vsupply supply 0 {vdd}
rsupply supply vin 1

* phases as the clock driver gives them: non-overlapping, 2 ns edges, 25 ohm output
vpha7 pha7_src 0 pulse(0 {vdd} 1n {edge} {edge} {width} {period})
vphb7 phb7_src 0 pulse(0 {vdd} 26n {edge} {edge} {width} {period})
vpha8 pha8_src 0 pulse(0 {vdd} 1n {edge} {edge} {width} {period})
vphb8 phb8_src 0 pulse(0 {vdd} 26n {edge} {edge} {width} {period})
rpha7 pha7_src pha7 25
rphb7 phb7_src phb7 25
rpha8 pha8_src pha8 25
rphb8 phb8_src phb8 25

* two copies, one per output level, each with its well diodes
x7 pha7 phb7 vin out7 0 pump_branch_wells
x8 pha8 phb8 vin out8 0 pump_branch_wells

* outputs ramp up behind the supply
vhold7 out7 0 pwl(0 0 0.5u {vout_low})
vhold8 out8 0 pwl(0 0 0.5u {vout_high})

.save i(vhold7) i(vhold8) v(pha8) v(phb8) v(vin) v(out8)
.save v(x8.n1) v(x8.n2) v(x8.n3) v(x8.n4) v(x8.n5) v(x8.n6) v(x8.n7) v(x8.n8) v(x8.n9)
.save v(x8.mid2) v(x8.mid3) v(x8.mid4) v(x8.mid5) v(x8.mid6) v(x8.mid7) v(x8.mid8) v(x8.mid9) v(x8.well5)

* 0.8 nA at 8 V across each junction, as in the whole-IP decks; with less, the extracted cell
* stopped with a step collapse at a phase edge at ss_2v7_m40
.options gmin=1e-10

.control
set num_threads=1
* the floating wells leave the dc solution ill-conditioned, so ngspice falls back to a
* transient operating point here; the figures are taken after 3.5 us of pumping
tran 0.05n 4u

* last ten cycles
let t_start = 3.5u
let t_stop = 4.0u
meas tran i7 avg i(vhold7) from=$&t_start to=$&t_stop
meas tran i8 avg i(vhold8) from=$&t_start to=$&t_stop
meas tran i8_before avg i(vhold8) from=3.0u to=3.5u
let i_out_7v_ua = i7 * 1e6
let i_out_8v_ua = i8 * 1e6
let i_out_8v_drift_pct = 100 * (i8 - i8_before) / i8

* middle diode (N4 to N5) while PHB is up and PHA down
meas tran supply_level avg v(vin) from=$&t_start to=$&t_stop
let transfer = (v(phb8) gt 0.9 * supply_level) * (v(pha8) lt 0.1 * supply_level)
let drop = v(x8.n4) - v(x8.n5)
let drop_on = drop * transfer
let well_on = (v(x8.well5) - v(x8.n4)) * transfer - 100 * (1 - transfer)
meas tran drop_area integ drop_on from=$&t_start to=$&t_stop
meas tran on_time integ transfer from=$&t_start to=$&t_stop
meas tran well_source_max max well_on from=$&t_start to=$&t_stop
let drop_stage_v = drop_area / on_time

* gate-source peaks, judged to the higher diffusion of the instant
let gs_fwd_max = 0
let gs_rev_max = 0
let gd_rev_max = 0
let vup = v(vin)
let vdown = v(x8.n1)
foreach next 2 3 4 5 6 7 8 9 10
  let forward = vup - vdown
  let reverse = vdown - vup
  let vgs_instant = vdown - (vup * (vup ge vdown) + vdown * (vdown gt vup))
  meas tran peak_fwd max forward
  meas tran peak_rev max reverse
  meas tran gs_rev_stage max vgs_instant
  let gs_fwd_max = max(gs_fwd_max, peak_fwd)
  let gd_rev_max = max(gd_rev_max, peak_rev)
  let gs_rev_max = max(gs_rev_max, abs(gs_rev_stage))
  let vup = vdown
  if $next eq 10
    let vdown = v(out8)
  else
    let vdown = v(x8.n$next)
  end
end
let forward = vup - vdown
let reverse = vdown - vup
let vgs_instant = vdown - (vup * (vup ge vdown) + vdown * (vdown gt vup))
meas tran peak_fwd max forward
meas tran peak_rev max reverse
meas tran gs_rev_stage max vgs_instant
let gs_fwd_max = max(gs_fwd_max, peak_fwd)
let gd_rev_max = max(gd_rev_max, peak_rev)
let gs_rev_max = max(gs_rev_max, abs(gs_rev_stage))

* every MIM across its plates, whole run
let mim_v_max = 0
foreach stage 1 2 3 4 5 6 7 8 9
  if $stage % 2 eq 1
    let vphase = v(pha8)
  else
    let vphase = v(phb8)
  end
  if $stage ge 2
    let across_top = abs(v(x8.n$stage) - v(x8.mid$stage))
    let across_bottom = abs(v(x8.mid$stage) - vphase)
    meas tran top_max max across_top
    meas tran bottom_max max across_bottom
    echo "mim_v_stage$stage = $&top_max $&bottom_max"
    let mim_v_max = max(mim_v_max, max(top_max, bottom_max))
  else
    let across = abs(v(x8.n$stage) - vphase)
    meas tran single_max max across
    echo "mim_v_stage$stage = $&single_max"
    let mim_v_max = max(mim_v_max, single_max)
  end
end

echo "i_out_7v_ua = $&i_out_7v_ua"
echo "i_out_8v_ua = $&i_out_8v_ua"
echo "i_out_8v_drift_pct = $&i_out_8v_drift_pct"
echo "drop_stage_v = $&drop_stage_v"
echo "well_source_max_v = $&well_source_max"
echo "gs_fwd_max = $&gs_fwd_max"
echo "gs_rev_max = $&gs_rev_max"
echo "gd_rev_max = $&gd_rev_max"
echo "mim_v_max = $&mim_v_max"
.endc
