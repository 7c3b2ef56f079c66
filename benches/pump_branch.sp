pump_branch bench: one branch, VOUT held at 7.0 V and 8.0 V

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

* two copies, one per output level; every well, pump node and middle node is a port of the cell
x7 pha7 phb7 vin out7 0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 w7_8 w7_9 w7_10 n7_1 n7_2 n7_3 n7_4 n7_5 n7_6 n7_7 n7_8 n7_9 m7_2 m7_3 m7_4 m7_5 m7_6 m7_7 m7_8 m7_9 pump_branch
x8 pha8 phb8 vin out8 0 w8_1 w8_2 w8_3 w8_4 w8_5 w8_6 w8_7 w8_8 w8_9 w8_10 n8_1 n8_2 n8_3 n8_4 n8_5 n8_6 n8_7 n8_8 n8_9 m8_2 m8_3 m8_4 m8_5 m8_6 m8_7 m8_8 m8_9 pump_branch
xl7 pha7 phb7 vin out7 0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 w7_8 w7_9 w7_10 n7_1 n7_2 n7_3 n7_4 n7_5 n7_6 n7_7 n7_8 n7_9 m7_2 m7_3 m7_4 m7_5 m7_6 m7_7 m7_8 m7_9 pump_branch_loads
xl8 pha8 phb8 vin out8 0 w8_1 w8_2 w8_3 w8_4 w8_5 w8_6 w8_7 w8_8 w8_9 w8_10 n8_1 n8_2 n8_3 n8_4 n8_5 n8_6 n8_7 n8_8 n8_9 m8_2 m8_3 m8_4 m8_5 m8_6 m8_7 m8_8 m8_9 pump_branch_loads

* what sits one level above pump_branch, as in spice/hoylift.spice: the n-well-to-substrate diode of
* every well of the cell (pump diodes' floating wells, the bias stacks' wells on Nk and MIDk) with the
* drawn area and perimeter, the MIM bottom plates (3 % of each unit) and the estimated wire loads
.subckt pump_branch_loads pha phb vin vout vss well1 well2 well3 well4 well5 well6 well7 well8 well9 well10 n1 n2 n3 n4 n5 n6 n7 n8 n9 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9
xdw1 vss well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw2 vss well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw3 vss well3 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw4 vss well4 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw5 vss well5 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw6 vss well6 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw7 vss well7 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw8 vss well8 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw9 vss well9 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw10 vss well10 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdu2 vss n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xdl2 vss mid2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xdu3 vss n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xdl3 vss mid3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xdu4 vss n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xdl4 vss mid4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xdu5 vss n5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xdl5 vss mid5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xdu6 vss n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xdl6 vss mid6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xdu7 vss n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xdl7 vss mid7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xdu8 vss n8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xdl8 vss mid8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xdu9 vss n9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
xdl9 vss mid9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
cb1 pha vss 42f
cbu2 mid2 vss 84f
cbl2 phb vss 84f
cbu3 mid3 vss 84f
cbl3 pha vss 84f
cbu4 mid4 vss 84f
cbl4 phb vss 84f
cbu5 mid5 vss 84f
cbl5 pha vss 84f
cbu6 mid6 vss 84f
cbl6 phb vss 84f
cbu7 mid7 vss 84f
cbl7 pha vss 84f
cbu8 mid8 vss 84f
cbl8 phb vss 84f
cbu9 mid9 vss 84f
cbl9 pha vss 84f
cww1 well1 vss 1f
cww2 well2 vss 1f
cww3 well3 vss 1f
cww4 well4 vss 1f
cww5 well5 vss 1f
cww6 well6 vss 1f
cww7 well7 vss 1f
cww8 well8 vss 1f
cww9 well9 vss 1f
cww10 well10 vss 1f
cwn1 n1 vss 4f
cwn2 n2 vss 4f
cwn3 n3 vss 4f
cwn4 n4 vss 4f
cwn5 n5 vss 4f
cwn6 n6 vss 4f
cwn7 n7 vss 4f
cwn8 n8 vss 4f
cwn9 n9 vss 4f
cwa pha vss 25f
cwb phb vss 25f
cwi vin vss 5f
cwo vout vss 8f
.ends pump_branch_loads
* outputs ramp up behind the supply
vhold7 out7 0 pwl(0 0 0.5u {vout_low})
vhold8 out8 0 pwl(0 0 0.5u {vout_high})

.save i(vhold7) i(vhold8) v(pha8) v(phb8) v(vin) v(out8)
.save v(n8_1) v(n8_2) v(n8_3) v(n8_4) v(n8_5) v(n8_6) v(n8_7) v(n8_8) v(n8_9)
.save v(m8_2) v(m8_3) v(m8_4) v(m8_5) v(m8_6) v(m8_7) v(m8_8) v(m8_9) v(w8_5)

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
let drop = v(n8_4) - v(n8_5)
let drop_on = drop * transfer
let well_on = (v(w8_5) - v(n8_4)) * transfer - 100 * (1 - transfer)
meas tran drop_area integ drop_on from=$&t_start to=$&t_stop
meas tran on_time integ transfer from=$&t_start to=$&t_stop
meas tran well_source_max max well_on from=$&t_start to=$&t_stop
let drop_stage_v = drop_area / on_time

* gate-source peaks, judged to the higher diffusion of the instant
let gs_fwd_max = 0
let gs_rev_max = 0
let gd_rev_max = 0
let vup = v(vin)
let vdown = v(n8_1)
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
    let vdown = v(n8_$next)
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
    let across_top = abs(v(n8_$stage) - v(m8_$stage))
    let across_bottom = abs(v(m8_$stage) - vphase)
    meas tran top_max max across_top
    meas tran bottom_max max across_bottom
    echo "mim_v_stage$stage = $&top_max $&bottom_max"
    let mim_v_max = max(mim_v_max, max(top_max, bottom_max))
  else
    let across = abs(v(n8_$stage) - vphase)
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
