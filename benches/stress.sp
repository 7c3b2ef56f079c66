hoylift stress sequence: supply ramp, start-up, switch on, reset in ON, switch off, shut-down, restart
.include ../spice/hoylift.spice

* the power-up of the top bench
.param t_ramp=0.3u t_rst=0.4u t_en=0.5u

vddio_src vddio_s 0 pwl(0 0 {t_ramp} {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1
vref_src vref_s 0 {vref}
rref vref_s vref 5k

vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50

xdut vddio 0 vccd clk rst_n en prog ready fault vref vhv vout hoylift

cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
cvout vout 0 5p
cready ready 0 10f
cfault fault 0 10f

* sequence after READY
* The commands are timed from the first rise of READY (a timer of 1 V per microsecond), so a
* slower start-up shifts the sequence instead of cutting it short. In microseconds after READY:
* PROG rises at 0.3, RST_N is pulsed low from 1.3 to 1.4 with the switch on, PROG falls at 2.9,
* when the switch has closed again, EN falls at 3.3 and rises again at 5.3.
.func edge(x) {min(1, max(0, 1000 * x))}
cready_since ready_since 0 1p
rready_since ready_since 0 1e12
bready_since 0 ready_since i = (v(ready) > {vccd/2} || v(ready_since) > 1m) ? 1u : 0
brst rst_s 0 v = {vccd} * (min(1, max(0, (time - {t_rst}) / 1n)) - edge(v(ready_since) - 1.3) + edge(v(ready_since) - 1.4))
rrst rst_s rst_n 50
ben en_s 0 v = {vccd} * (min(1, max(0, (time - {t_en}) / 1n)) - edge(v(ready_since) - 3.3) + edge(v(ready_since) - 5.3))
ren en_s en 50
bprog prog_s 0 v = {vccd} * (edge(v(ready_since) - 0.3) - edge(v(ready_since) - 2.9))
rprog prog_s prog 50

* VHV and VOUT are discharged through 2 kohm while EN is low after the shut-down, in place of
* the tens of microseconds that the 10 uA load would take. The floating wells keep their charge
* for milliseconds, so a restart after 2 us off meets them as charged as after a long pause,
* and is as hard a restart.
bdrain_vhv vhv 0 i = (v(en) < {vccd/2} && v(ready_since) > 3) ? v(vhv) / 2k : 0
bdrain_vout vout 0 i = (v(en) < {vccd/2} && v(ready_since) > 3) ? v(vout) / 2k : 0

* the run stops 0.3 us after VHV has passed 7.6 V again
crestart_since restart_since 0 1p
rrestart_since restart_since 0 1e12
brestart_since 0 restart_since i = ((v(ready_since) > 5.3 && v(vhv) > 7.6) || v(restart_since) > 1m) ? 1u : 0

* the simulator settings of the top bench (doc/simulation.rst)
.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10

* the hard end leaves room for a 10 us start-up and a 10 us restart
.tran 0.5n 31u 0 2n
.save v(ready_since) v(restart_since)

.control
set num_threads=1
stop when v(restart_since) > 0.3
run
rusage time tranpoints traniter accept rejected
write stress.raw
.endc
.end
