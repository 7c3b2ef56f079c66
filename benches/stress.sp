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

* reset released after the ramp, and pulsed again at 17 us with the switch on
vrst rst_s 0 pwl(0 0 1.1u 0 1.101u {vccd} 17u {vccd} 17.001u 0 17.1u 0 17.101u {vccd})
rrst rst_s rst_n 50

* enable, shut-down at 24 us, restart 20 us later
ven en_s 0 pwl(0 0 1.2u 0 1.201u {vccd} 24u {vccd} 24.001u 0 44u 0 44.001u {vccd})
ren en_s en 50

* program pulses: a long one, a short gap, then one across the reset
vprog prog_s 0 pwl(0 0 12u 0 12.001u {vccd} 15u {vccd} 15.001u 0 15.5u 0 15.501u {vccd} 22u {vccd} 22.001u 0)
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
.tran 1n 56u
.end
