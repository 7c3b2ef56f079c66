ls_up testbench: 20 MHz clock from VCCD to VDDIO

.param period=50n
.param tedge=1n

* supplies
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcc vcc_src 0 {vccd}
rcc vcc_src vccd 1

* 20 MHz clock at VCCD level through 50 ohm
vclk clk_src 0 pulse(0 {vccd} 10n {tedge} {tedge} {period/2-tedge} {period})
rclk clk_src clk 50
cclk clk 0 5f

x1 clk out outb vccd vddio 0 ls_up

* next stage on each output, from its own supply so that i_vddio_ua is the shifter's
vnext next 0 {vdd}
cout out 0 50f
xlp load out next next sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xln load out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
coutb outb 0 20f
xlbn loadb outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
rloadb next loadb 100k

.control
set num_threads=1
save clk out outb vcc_src vio_src i(vio) i(vcc)
tran 10p 260n

* third and fourth clock periods, after power-up
let vin_mid = v(vcc_src)[0]/2
let vout_mid = v(vio_src)[0]/2
meas tran t_rise trig v(clk) val=vin_mid rise=3 targ v(out) val=vout_mid rise=3
meas tran t_fall trig v(clk) val=vin_mid fall=3 targ v(out) val=vout_mid fall=3
meas tran t_high trig v(out) val=vout_mid rise=3 targ v(out) val=vout_mid fall=3
meas tran t_period trig v(out) val=vout_mid rise=3 targ v(out) val=vout_mid rise=4

meas tran i_io avg i(vio) from=110n to=210n
meas tran i_cc avg i(vcc) from=110n to=210n

let t_delay_rise_ns = t_rise*1e9
let t_delay_fall_ns = t_fall*1e9
let duty_err_pct = abs(t_high/t_period - 0.5)*100
echo "t_delay_rise_ns = $&t_delay_rise_ns"
echo "t_delay_fall_ns = $&t_delay_fall_ns"
echo "duty_err_pct = $&duty_err_pct"
let i_vddio_ua = -i_io*1e6
let i_vccd_ua = -i_cc*1e6
echo "i_vddio_ua = $&i_vddio_ua"
echo "i_vccd_ua = $&i_vccd_ua"
.endc
.end
