stand-in for the phase driver and its pump load: known waveforms on the nodes that the bench measures
vdut dut_s 0 3.3
vidd dut_s supply_load 0
isupply supply_load 0 pulse(0 1m 0 0.1n 0.1n 24.8n 50n)
vout out 0 pwl(OUT_PWL)
viout out line 0
* 2 mA out of the driver for 10 ns, then 1 mA back into it for 10 ns, in every period
iline line 0 pulse(-1m 2m 0 0.1n 0.1n 9.8n 50n)
vph2 ph2 0 pwl(PH2_PWL)
