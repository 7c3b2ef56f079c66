hoylift stress sequence: supply ramp, start-up, switch on and off, reset in ON, shut-down, restart
.include ../spice/hoylift.spice

* supplies ramp up together over 1 us
vddio_src vddio_s 0 pwl(0 0 1u {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 1u {vccd})
rccd vccd_s vccd 1
vref_src vref_s 0 {vref}
rref vref_s vref 5k

vclk clk_s 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_s clk 50

* reset released after the ramp, and pulsed again at 12 us with the switch on
vrst rst_s 0 pwl(0 0 1.1u 0 1.101u {vccd} 12u {vccd} 12.001u 0 12.1u 0 12.101u {vccd})
rrst rst_s rst_n 50

* enable, shut-down at 16 us, restart 20 us later
ven en_s 0 pwl(0 0 1.2u 0 1.201u {vccd} 16u {vccd} 16.001u 0 36u 0 36.001u {vccd})
ren en_s en 50

* program pulses: a long one, a short gap, then one across the reset
vprog prog_s 0 pwl(0 0 8u 0 8.001u {vccd} 10u {vccd} 10.001u 0 10.5u 0 10.501u {vccd} 15u {vccd} 15.001u 0)
rprog prog_s prog 50

xdut vddio 0 vccd clk rst_n en prog ready fault vref vhv vout hoylift

cvhv vhv 0 20p
bload vhv 0 i = 10u * min(1, max(0, v(vhv) / 0.5))
cvout vout 0 5p
cready ready 0 10f
cfault fault 0 10f

* abstol looser than the default, for speed; trtol tighter, since a coarse step flips
* the comparator's latch near its threshold (see doc/comparator.rst)
.options abstol=1e-10 trtol=2
* a fixed largest step, as in the top bench
.tran 0.5n 46u 0 0.5n
.end
