stand-in for the whole IP: known waveforms on the nodes that the top bench measures
vddio_src vddio 0 3.3
rload_io vddio 0 1k
vccd_src vccd 0 1.8
rload_core vccd 0 10k
ven en 0 pwl(0 0 0.1u 0 0.101u 1.8)
vprog prog 0 pwl(0 0 11.5u 0 11.501u 1.8)
* linear start-up to 8.0 V at 4.1 us, OPEN_PP of ripple before PROG, a dip at the closing, CLOSED_PP at the end
vvhv vhv 0 pwl(0 0 4.1u 8.0 10u 8.0 10.5u {8.0+OPEN_PP} 11u 8.0 11.6u 8.0 11.7u 6.5 13u 8.0 14.6u 8.0 15u {8.0+CLOSED_PP} 15.5u 8.0 16u 8.0)
vvout vout 0 pwl(0 0 11.6u 0 11.7u 6.5 13u 8.0 16u 8.0)
vgp xdut.gp 0 pwl(0 0 4.1u 7.9 11.6u 7.9 11.7u 4.0 16u 4.0)
vready ready 0 pwl(0 0 5u 0 5.001u 1.8)
vfault fault 0 pwl(0 0 15u 0 15.001u FAULT_END)
.tran 1n 16u
