regulation_long: divider and comparator regulating a behavioural pump for five of the tap's time constants, switch closed

* The tap settles with the divider's slow time constant (17.6 us at tt_3v3_27, 13.1 us at
* ss_2v7_m40, 22.6 us at ff_3v6_125, from a current step into VFB), and each corner regulates for
* 5.2 of its own. The run starts from the dc solution with VHV at 8.0 V, where the tap stands
* exactly at its dc ratio, so any later drift of the level is the loop's own. The deck knows its
* corner only by VDDIO, so the corner's figures are keyed on it.
.param t_stop = {vdd < 3.0 ? 70u : (vdd > 3.45 ? 118u : 92u)}
.param t_arm=0.1u q_width=10n window=4u
.param first_from=2u first_to={first_from + window} end_from={t_stop - window} end_to={t_stop}
.csparam first_from={first_from} first_to={first_to} end_from={end_from} end_to={end_to}

* pump charge per event at 8.0 V and its slope, one branch pumping into a held 8.0 V and 7.0 V
* (benches/pump_branch.sp, extracted core: 47.85 and 51.78 uA at tt_3v3_27, 22.07 and 25.95 uA
* at ss_2v7_m40, 68.74 and 73.20 uA at ff_3v6_125, over 50 ns each). The model bench takes
* 1.86 pC at 8 V for tt_3v3_27 from the start-up ramp, where the stages lag VHV.
.param q8 = {vdd < 3.0 ? 1.103p : (vdd > 3.45 ? 3.437p : 2.392p)}
.param dq = {vdd < 3.0 ? -0.194p : (vdd > 3.45 ? -0.223p : -0.197p)}
.csparam q8={q8}

* supplies and reference
vddio_src vddio_s 0 {vdd}
rddio vddio_s vddio 1
vref_src vref_s 0 {vref}
rref vref_s vref 5k

* SAMPLE as the clock driver gives it: rising about 10 ns after each raw edge (10.18 ns in the
* model bench at tt_3v3_27), falling at the next edge, 50 ohm and 1 ns edges
vsample sample_s 0 pulse(0 {vdd} 9.5n 1n 1n 14n 25n)
rsample sample_s sample 50
cwsample sample 0 50f

* ARM rises once the comparator has settled from the dc solution; DEC is held high before it
varm arm_s 0 pwl(0 0 {t_arm} 0 {t_arm+1n} {vdd})
rarm arm_s arm 50

xdiv vhv vfb vbias 0 divider
xcmp vfb vref sample arm dec vhv_ok vddio 0 comparator
cwdec dec 0 20f

* clock skipping: the decision of a slot is captured at the next raw edge, where SAMPLE falls, and
* a low decision fires that slot's pump event. The event's charge is spread over the time that
* SAMPLE is low (10 ns, with its edges), so that it adds no time step of its own, and it is all in
* before the next sampling instant, as the pump's charge is.
.model skip_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model skip_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model skip_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
braw raw 0 v = {vdd} - v(sample)
aadc [dec raw] [dec_d raw_d] skip_in
aff dec_d raw_d null null held_d fire_d skip_ff
adac [fire_d] [fire] skip_out

* pump event: the branch's charge, less as VHV rises
bpump 0 vhv i = ({q8} + {dq} * (v(vhv) - 8)) / {q_width} * v(fire) * max(0, 1 - v(sample) / {vdd})

* loads: 20 pF and 10 uA at VHV, 5 pF more on VOUT through the closed switch (383 ohm in the model
* bench)
cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
rswitch vhv vout 383
cvout vout 0 5p
.ic v(vhv)=8.0 v(vout)=8.0

* the whole-IP tolerances, under which the level drifted
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10
.tran 0.5n {t_stop} 0 2n

.control
set num_threads=1
save v(vhv) v(vfb) v(fire) v(dec) v(sample)
run
rusage time tranpoints

* the tap's dc ratio, from the dc solution
let ratio_dc = v(vfb)[0] / v(vhv)[0]
echo "ratio_dc = $&ratio_dc"
let t_end = time[length(time) - 1]
let t_end_us = t_end * 1e6
echo "t_end_us = $&t_end_us"
let pump_charge_pc = q8 * 1e12
echo "pump_charge_pc = $&pump_charge_pc"

* every window must lie inside the run, or its figure is not printed
if t_end ge end_to - 1n
  meas tran vhv_first avg v(vhv) from=$&first_from to=$&first_to
  meas tran vhv_end avg v(vhv) from=$&end_from to=$&end_to
  meas tran vfb_first avg v(vfb) from=$&first_from to=$&first_to
  meas tran vfb_end avg v(vfb) from=$&end_from to=$&end_to
  meas tran fire_end avg v(fire) from=$&end_from to=$&end_to
  meas tran ripple_end pp v(vhv) from=$&end_from to=$&end_to
  let vhv_drift_mv = abs(vhv_end - vhv_first) * 1e3
  let tap_drop_first_mv = (ratio_dc * vhv_first - vfb_first) * 1e3
  let tap_drop_end_mv = (ratio_dc * vhv_end - vfb_end) * 1e3
  let fire_duty_end = fire_end
  echo "vhv_mean_first = $&vhv_first"
  echo "vhv_mean_end = $&vhv_end"
  echo "vhv_drift_mv = $&vhv_drift_mv"
  echo "tap_drop_first_mv = $&tap_drop_first_mv"
  echo "tap_drop_end_mv = $&tap_drop_end_mv"
  echo "fire_duty_end = $&fire_duty_end"
  echo "ripple_end = $&ripple_end"

  * the level in 10 us steps, as the tap settles
  let from = 10u
  while from lt end_to
    let to = from + 4u
    meas tran vhv_step avg v(vhv) from=$&from to=$&to
    let at_us = from * 1e6
    echo "level from $&at_us us: $&vhv_step V"
    let from = from + 10u
  end
end
.endc
.end
