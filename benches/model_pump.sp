model pump run: both branches with their phase drivers, free-running from VHV at 0 V into the loads of the IP and the specification

.param t_ramp=0.3u t_start=0.5u period=50n width=22n edge=1n

* supplies through the bench's 1 ohm
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1

* phase commands as the clock driver gives them: alternating, 2 ns dead time, through 50 ohm
vcmd1 cmd1_s 0 pulse(0 {vdd} {t_start} {edge} {edge} {width} {period})
rcmd1 cmd1_s cmd1 50
vcmd2 cmd2_s 0 pulse(0 {vdd} {t_start + period/2} {edge} {edge} {width} {period})
rcmd2 cmd2_s cmd2 50
xph1 cmd1 ph1 vddio 0 phase_driver
xph2 cmd2 ph2 vddio 0 phase_driver

* branch A on PH1 and B on PH2, each output through its own current probe
xpump_a ph1 ph2 vddio out_a 0 pump_branch_wells
xpump_b ph2 ph1 vddio out_b 0 pump_branch_wells
vprobe_a out_a vhv 0
vprobe_b out_b vhv 0

* Divider, shifter and switch load VHV as in the IP during start-up (switch open, VOUT grounded).
* The charge of an event depends on how far the stage capacitors have followed VHV, so the ramp
* must be as slow as the start-up's.
xdiv vhv vfb vbias 0 divider
vsw_on on_s 0 0
rsw_on on_s sw_on 50
vsw_gnd gnd_s 0 pwl(0 0 {t_ramp} {vccd})
rsw_gnd gnd_s sw_gnd 50
xls_on sw_on on_io on_iob vccd vddio 0 ls_up
xls_gnd sw_gnd gnd_io gnd_iob vccd vddio 0 ls_up
xshift on_io on_iob gp vhv vbias 0 hv_shifter
xswitch gp gnd_io vhv vout 0 hv_switch
cvout vout 0 5p

* loads: 20 pF and 10 uA at VHV, the sink fading below 0.5 V
cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))

* the whole-IP bench's tolerances, since the model is judged against that run
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10
.tran 0.5n 14u 0 2n

.control
set num_threads=1
save v(vhv) i(vprobe_a) i(vprobe_b) v(cmd1) v(cmd2) v(ph1) v(ph2) v(vddio)
stop when v(vhv) > 8.6
run
rusage time tranpoints
write model_pump.raw
.endc
.end
