* one pump branch with what sits one level above the drawn cell: the n-well-to-substrate diode of
* every well of the cell (the floating wells of the pump diodes and of both bias stacks) with the
* drawn area and perimeter, which Magic does not extract, and, for runs of the schematic only
* (estimates=1), the MIM bottom plates (3 % of each unit) and wire loads that the extracted cell
* carries itself
.subckt pump_branch_wells pha phb vin vout vss estimates=0
xbranch pha phb vin vout vss well1 well2 well3 well4 well5 well6 well7 well8 well9 well10 n1 n2 n3 n4 n5 n6 n7 n8 n9 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 lw2 lw3 lw4 lw5 lw6 lw7 lw8 lw9 uw2 uw3 uw4 uw5 uw6 uw7 uw8 uw9 pump_branch
xdw1 vss well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw2 vss well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw3 vss well3 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw4 vss well4 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw5 vss well5 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw6 vss well6 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw7 vss well7 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw8 vss well8 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw9 vss well9 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdw10 vss well10 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xdu2 vss uw2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xdl2 vss lw2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xdu3 vss uw3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xdl3 vss lw3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xdu4 vss uw4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xdl4 vss lw4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xdu5 vss uw5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xdl5 vss lw5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xdu6 vss uw6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xdl6 vss lw6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xdu7 vss uw7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xdl7 vss lw7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xdu8 vss uw8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xdl8 vss lw8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xdu9 vss uw9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
xdl9 vss lw9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
cb1 pha vss {estimates * 42e-15}
cbu2 mid2 vss {estimates * 84e-15}
cbl2 phb vss {estimates * 84e-15}
cbu3 mid3 vss {estimates * 84e-15}
cbl3 pha vss {estimates * 84e-15}
cbu4 mid4 vss {estimates * 84e-15}
cbl4 phb vss {estimates * 84e-15}
cbu5 mid5 vss {estimates * 84e-15}
cbl5 pha vss {estimates * 84e-15}
cbu6 mid6 vss {estimates * 84e-15}
cbl6 phb vss {estimates * 84e-15}
cbu7 mid7 vss {estimates * 84e-15}
cbl7 pha vss {estimates * 84e-15}
cbu8 mid8 vss {estimates * 84e-15}
cbl8 phb vss {estimates * 84e-15}
cbu9 mid9 vss {estimates * 84e-15}
cbl9 pha vss {estimates * 84e-15}
cww1 well1 vss {estimates * 1e-15}
cww2 well2 vss {estimates * 1e-15}
cww3 well3 vss {estimates * 1e-15}
cww4 well4 vss {estimates * 1e-15}
cww5 well5 vss {estimates * 1e-15}
cww6 well6 vss {estimates * 1e-15}
cww7 well7 vss {estimates * 1e-15}
cww8 well8 vss {estimates * 1e-15}
cww9 well9 vss {estimates * 1e-15}
cww10 well10 vss {estimates * 1e-15}
cwn1 n1 vss {estimates * 4e-15}
cwn2 n2 vss {estimates * 4e-15}
cwn3 n3 vss {estimates * 4e-15}
cwn4 n4 vss {estimates * 4e-15}
cwn5 n5 vss {estimates * 4e-15}
cwn6 n6 vss {estimates * 4e-15}
cwn7 n7 vss {estimates * 4e-15}
cwn8 n8 vss {estimates * 4e-15}
cwn9 n9 vss {estimates * 4e-15}
cwa pha vss {estimates * 25e-15}
cwb phb vss {estimates * 25e-15}
cwi vin vss {estimates * 5e-15}
cwo vout vss {estimates * 8e-15}
.ends pump_branch_wells
