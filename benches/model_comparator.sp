model comparator run: clock driver, divider and comparator on a slow VHV ramp through the threshold

.param t_ramp=0.3u t_arm=0.4u t_fast=1.5u v_low=7.85 v_high=8.15 t_slow=1.2u
.param t_stop={t_fast + 0.3u + t_slow + 0.1u}

* supplies through 1 ohm
vddio_src vddio_s 0 pwl(0 0 {t_ramp} {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1

* CLK, PUMP_EN and ARM at VCCD through 50 ohm with 1 ns edges, shifted up as in the IP
vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {t_arm} 0 {t_arm + 1n} {vccd})
ren en_s pump_en 50
rarm en_s arm 50
xls_clk clk clk_io clk_iob vccd vddio 0 ls_up
xls_pump pump_en pump_en_io pump_en_iob vccd vddio 0 ls_up
xls_arm arm arm_io arm_iob vccd vddio 0 ls_up

* VHV: up to just below the threshold at 5 V/us, a settling pause, then a slow ramp through it
vhv_src vhv_s 0 pwl(0 0 {t_fast} {v_low} {t_fast + 0.3u} {v_low} {t_fast + 0.3u + t_slow} {v_high})
rhv vhv_s vhv 10
cvhv vhv 0 20p

* reference through 5 kohm
vref_src vref_s 0 {vref}
rref vref_s vref 5k

xclock clk_io pump_en_io dec p1 p2 sample vddio 0 clock_driver
xdiv vhv vfb vbias 0 divider
xcmp vfb vref sample arm_io dec vhv_ok vddio 0 comparator

* phase driver inputs and wiring on the commands
cp1 p1 0 40f
cp2 p2 0 40f

* trtol=2 and the default chgtol keep the latch's decisions off the time grid (doc/comparator.rst)
.options reltol=2e-3 abstol=1e-10 trtol=2 gmin=1e-10
.tran 0.5n {t_stop} 0 0.5n

.control
set num_threads=1
save v(clk) v(sample) v(dec) v(p1) v(p2) v(vhv) v(vfb) v(vref) v(vddio)
run
rusage time tranpoints
write model_comparator.raw
.endc
.end
