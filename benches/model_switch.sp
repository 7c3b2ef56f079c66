model switch run: divider, shifter and switch on a VHV ramp, then the switch closing and opening

.param t_ramp=0.3u t_hv=0.5u slope=4e6 vtarget=8.0 t_on=4.5u t_off=6.0u cycle=50n
.param t_stop={t_off + 1.2u}

* supplies through 1 ohm
vddio_src vddio_s 0 pwl(0 0 {t_ramp} {vdd})
rddio vddio_s vddio 1
vccd_src vccd_s 0 pwl(0 0 {t_ramp} {vccd})
rccd vccd_s vccd 1

* VHV from a bench source at 4 V/us, then held
vhv_src vhv_s 0 pwl(0 0 {t_hv} 0 {t_hv + vtarget/slope} {vtarget})
rhv vhv_s vhv 10

* SW_GND high from the supply ramp, low one cycle before SW_ON rises, and back after SW_ON falls
vgnd gnd_s 0 pwl(0 0 {t_ramp} {vccd} {t_on - cycle} {vccd} {t_on - cycle + 1n} 0 {t_off + cycle} 0 {t_off + cycle + 1n} {vccd})
rgnd gnd_s sw_gnd 50
von on_s 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vccd} {t_off} {vccd} {t_off + 1n} 0)
ron on_s sw_on 50
xls_on sw_on on_io on_iob vccd vddio 0 ls_up
xls_gnd sw_gnd gnd_io gnd_iob vccd vddio 0 ls_up

xdiv vhv vfb vbias 0 divider
xshift on_io on_iob gp vhv vbias 0 hv_shifter
xswitch gp gnd_io vhv vout 0 hv_switch

* program line, 5 pF through a current probe
vline vout line 0
cline line 0 5p

.options reltol=2e-3 abstol=1e-10 gmin=1e-10
.tran 1n {t_stop} 0 2n

.control
set num_threads=1
save v(vhv) i(vhv_src) v(gp) v(vout) i(vline) v(sw_on) v(sw_gnd) v(vccd)
run
rusage time tranpoints
write model_switch.raw
.endc
.end
