comparator_charge: mean current that the comparator draws from VFB and VREF, under two sets of tolerances

* Each input is fed from 1.2 V through 100 kohm with 12.77 pF, so the mean current that the
* comparator draws shows as a dc drop, which no integration of a branch current can blur. The other
* input of the same comparator alternates 5 mV above and below 1.2 V from an ideal source at each
* slot, so that the decisions alternate as in regulation. Comparator a measures VFB, b measures VREF.

* supply present from the start, so that the dc solution already holds the inputs at 1.2 V; strobe
* as in the comparator testbench
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vsample sample_src 0 pulse(0 {vdd} 8.5n 1n 1n 15n 25n)
rsample sample_src sample 50
cwsample sample 0 30f
varm arm_src 0 pwl(0 0 200n 0 201n {vdd})
rarm arm_src arm 50

valt alt 0 pulse({vref-0.005} {vref+0.005} 0 1n 1n 24n 50n)
vdc dc_src 0 {vref}

rfb_a dc_src vfb_a 100k
cfb_a vfb_a 0 12.77p
xa vfb_a alt sample arm dec_a ok_a vdd 0 comparator

rref_b dc_src vref_b 100k
cref_b vref_b 0 12.77p
xb alt vref_b sample arm dec_b ok_b vdd 0 comparator

cwdec_a dec_a 0 20f
cwdec_b dec_b 0 20f

.control
set num_threads=1
save v(vfb_a) v(vref_b)

* the whole-IP tolerances first, then tight ones
option reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10
tran 0.05n 10.02u 0 2n
rusage time tranpoints
meas tran vfb_mean avg v(vfb_a) from=6.0049u to=10.0049u
meas tran vref_mean avg v(vref_b) from=6.0049u to=10.0049u
let i_vfb_na = (1.2 - vfb_mean) / 100k * 1e9
let i_vref_na = (1.2 - vref_mean) / 100k * 1e9
echo "i_vfb_wholeip_na = $&i_vfb_na"
echo "i_vref_wholeip_na = $&i_vref_na"

reset
option reltol=1e-4 abstol=1e-12 trtol=2 bypass=0 chgtol=1e-15 gmin=1e-12
tran 0.05n 10.02u 0 0.5n
rusage time tranpoints
meas tran vfb_mean avg v(vfb_a) from=6.0049u to=10.0049u
meas tran vref_mean avg v(vref_b) from=6.0049u to=10.0049u
let i_vfb_na = (1.2 - vfb_mean) / 100k * 1e9
let i_vref_na = (1.2 - vref_mean) / 100k * 1e9
echo "i_vfb_tight_na = $&i_vfb_na"
echo "i_vref_tight_na = $&i_vref_na"
.endc
.end
