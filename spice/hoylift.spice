* hoylift top level

* sequencer boundary
.model hoylift_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hoylift_sequencer.vvp"]
.model hoylift_to_logic adc_bridge(in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=10p fall_delay=10p)
.model hoylift_to_cells dac_bridge(out_low=0 out_high={vccd} t_rise=100p t_fall=100p)

.subckt hoylift VDDIO VSS VCCD CLK RST_N EN PROG READY FAULT VREF VHV VOUT

* sequencer inputs, read through kit buffers
xin_clk CLK VSS VSS VCCD VCCD clk_b sky130_fd_sc_hd__buf_2
xin_rst RST_N VSS VSS VCCD VCCD rst_b sky130_fd_sc_hd__buf_2
xin_en EN VSS VSS VCCD VCCD en_b sky130_fd_sc_hd__buf_2
xin_prog PROG VSS VSS VCCD VCCD prog_b sky130_fd_sc_hd__buf_2
xin_ok ok_v VSS VSS VCCD VCCD ok_b sky130_fd_sc_hd__buf_2
ain [clk_b rst_b en_b prog_b ok_b] [clk_d rst_d en_d prog_d ok_d] hoylift_to_logic

* sequencer
aseq [clk_d rst_d en_d prog_d ok_d] [pump_en_d sw_on_d sw_gnd_d arm_d ready_d fault_d] hoylift_seq

* sequencer outputs, driven by kit buffers
aout [pump_en_d sw_on_d sw_gnd_d arm_d ready_d fault_d] [pump_en_a sw_on_a sw_gnd_a arm_a ready_a fault_a] hoylift_to_cells
xout_pump pump_en_a VSS VSS VCCD VCCD pump_en sky130_fd_sc_hd__buf_2
xout_on sw_on_a VSS VSS VCCD VCCD sw_on sky130_fd_sc_hd__buf_2
xout_gnd sw_gnd_a VSS VSS VCCD VCCD sw_gnd sky130_fd_sc_hd__buf_2
xout_arm arm_a VSS VSS VCCD VCCD arm sky130_fd_sc_hd__buf_2
xout_ready ready_a VSS VSS VCCD VCCD READY sky130_fd_sc_hd__buf_4
xout_fault fault_a VSS VSS VCCD VCCD FAULT sky130_fd_sc_hd__buf_4

* up to VDDIO
xls_clk CLK clk_io clk_iob VCCD VDDIO VSS ls_up
xls_pump pump_en pump_en_io pump_en_iob VCCD VDDIO VSS ls_up
xls_on sw_on sw_on_io sw_on_iob VCCD VDDIO VSS ls_up
xls_gnd sw_gnd sw_gnd_io sw_gnd_iob VCCD VDDIO VSS ls_up
xls_arm arm arm_io arm_iob VCCD VDDIO VSS ls_up

* regulation loop
xclock clk_io pump_en_io dec p1 p2 sample VDDIO VSS clock_driver
xph1 p1 ph1 VDDIO VSS phase_driver
xph2 p2 ph2 VDDIO VSS phase_driver
xpump_a ph1 ph2 VDDIO VHV VSS pa_w1 pa_w2 pa_w3 pa_w4 pa_w5 pa_w6 pa_w7 pa_w8 pa_w9 pa_w10 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_mid2 pa_mid3 pa_mid4 pa_mid5 pa_mid6 pa_mid7 pa_mid8 pa_mid9 pump_branch
xpump_b ph2 ph1 VDDIO VHV VSS pb_w1 pb_w2 pb_w3 pb_w4 pb_w5 pb_w6 pb_w7 pb_w8 pb_w9 pb_w10 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_mid2 pb_mid3 pb_mid4 pb_mid5 pb_mid6 pb_mid7 pb_mid8 pb_mid9 pump_branch
* The pump branch brings out every well (pump diodes' floating wells wN, the bias stacks' wells on
* the pump nodes nK and on the middle nodes midK) so that the kit's n-well-to-substrate diode of each
* stands here with the drawn area and perimeter, in the schematic and the extracted runs alike (Magic
* extracts no such diode). The MIM bottom plates (3 % of each 1.4 pF unit, on the phase side of every
* capacitor) and the wire loads are estimates: until the layout exists they stay here beside the
* instances, and they go once the extracted pump_branch carries its own.
* branch A
xpadw1 VSS pa_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw2 VSS pa_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw3 VSS pa_w3 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw4 VSS pa_w4 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw5 VSS pa_w5 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw6 VSS pa_w6 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw7 VSS pa_w7 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw8 VSS pa_w8 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw9 VSS pa_w9 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadw10 VSS pa_w10 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpadu2 VSS pa_n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xpadl2 VSS pa_mid2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xpadu3 VSS pa_n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xpadl3 VSS pa_mid3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xpadu4 VSS pa_n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xpadl4 VSS pa_mid4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xpadu5 VSS pa_n5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xpadl5 VSS pa_mid5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xpadu6 VSS pa_n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xpadl6 VSS pa_mid6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xpadu7 VSS pa_n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xpadl7 VSS pa_mid7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xpadu8 VSS pa_n8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xpadl8 VSS pa_mid8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xpadu9 VSS pa_n9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
xpadl9 VSS pa_mid9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
cpab1 ph1 VSS 42f
cpabu2 pa_mid2 VSS 84f
cpabl2 ph2 VSS 84f
cpabu3 pa_mid3 VSS 84f
cpabl3 ph1 VSS 84f
cpabu4 pa_mid4 VSS 84f
cpabl4 ph2 VSS 84f
cpabu5 pa_mid5 VSS 84f
cpabl5 ph1 VSS 84f
cpabu6 pa_mid6 VSS 84f
cpabl6 ph2 VSS 84f
cpabu7 pa_mid7 VSS 84f
cpabl7 ph1 VSS 84f
cpabu8 pa_mid8 VSS 84f
cpabl8 ph2 VSS 84f
cpabu9 pa_mid9 VSS 84f
cpabl9 ph1 VSS 84f
cpaww1 pa_w1 VSS 1f
cpaww2 pa_w2 VSS 1f
cpaww3 pa_w3 VSS 1f
cpaww4 pa_w4 VSS 1f
cpaww5 pa_w5 VSS 1f
cpaww6 pa_w6 VSS 1f
cpaww7 pa_w7 VSS 1f
cpaww8 pa_w8 VSS 1f
cpaww9 pa_w9 VSS 1f
cpaww10 pa_w10 VSS 1f
cpawn1 pa_n1 VSS 4f
cpawn2 pa_n2 VSS 4f
cpawn3 pa_n3 VSS 4f
cpawn4 pa_n4 VSS 4f
cpawn5 pa_n5 VSS 4f
cpawn6 pa_n6 VSS 4f
cpawn7 pa_n7 VSS 4f
cpawn8 pa_n8 VSS 4f
cpawn9 pa_n9 VSS 4f
cpawa ph1 VSS 25f
cpawb ph2 VSS 25f
cpawi VDDIO VSS 5f
cpawo VHV VSS 8f
* branch B
xpbdw1 VSS pb_w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw2 VSS pb_w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw3 VSS pb_w3 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw4 VSS pb_w4 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw5 VSS pb_w5 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw6 VSS pb_w6 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw7 VSS pb_w7 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw8 VSS pb_w8 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw9 VSS pb_w9 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdw10 VSS pb_w10 sky130_fd_pr__model__parasitic__diode_pd2nw area=70.75 perim=52.1
xpbdu2 VSS pb_n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xpbdl2 VSS pb_mid2 sky130_fd_pr__model__parasitic__diode_pd2nw area=14.8 perim=15.82
xpbdu3 VSS pb_n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xpbdl3 VSS pb_mid3 sky130_fd_pr__model__parasitic__diode_pd2nw area=33.04 perim=27.82
xpbdu4 VSS pb_n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xpbdl4 VSS pb_mid4 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.45 perim=16.9
xpbdu5 VSS pb_n5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xpbdl5 VSS pb_mid5 sky130_fd_pr__model__parasitic__diode_pd2nw area=18.73 perim=18.4
xpbdu6 VSS pb_n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xpbdl6 VSS pb_mid6 sky130_fd_pr__model__parasitic__diode_pd2nw area=27.85 perim=24.4
xpbdu7 VSS pb_n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xpbdl7 VSS pb_mid7 sky130_fd_pr__model__parasitic__diode_pd2nw area=46.09 perim=36.4
xpbdu8 VSS pb_n8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xpbdl8 VSS pb_mid8 sky130_fd_pr__model__parasitic__diode_pd2nw area=19.61 perim=18.98
xpbdu9 VSS pb_n9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
xpbdl9 VSS pb_mid9 sky130_fd_pr__model__parasitic__diode_pd2nw area=22.65 perim=20.98
cpbb1 ph2 VSS 42f
cpbbu2 pb_mid2 VSS 84f
cpbbl2 ph1 VSS 84f
cpbbu3 pb_mid3 VSS 84f
cpbbl3 ph2 VSS 84f
cpbbu4 pb_mid4 VSS 84f
cpbbl4 ph1 VSS 84f
cpbbu5 pb_mid5 VSS 84f
cpbbl5 ph2 VSS 84f
cpbbu6 pb_mid6 VSS 84f
cpbbl6 ph1 VSS 84f
cpbbu7 pb_mid7 VSS 84f
cpbbl7 ph2 VSS 84f
cpbbu8 pb_mid8 VSS 84f
cpbbl8 ph1 VSS 84f
cpbbu9 pb_mid9 VSS 84f
cpbbl9 ph2 VSS 84f
cpbww1 pb_w1 VSS 1f
cpbww2 pb_w2 VSS 1f
cpbww3 pb_w3 VSS 1f
cpbww4 pb_w4 VSS 1f
cpbww5 pb_w5 VSS 1f
cpbww6 pb_w6 VSS 1f
cpbww7 pb_w7 VSS 1f
cpbww8 pb_w8 VSS 1f
cpbww9 pb_w9 VSS 1f
cpbww10 pb_w10 VSS 1f
cpbwn1 pb_n1 VSS 4f
cpbwn2 pb_n2 VSS 4f
cpbwn3 pb_n3 VSS 4f
cpbwn4 pb_n4 VSS 4f
cpbwn5 pb_n5 VSS 4f
cpbwn6 pb_n6 VSS 4f
cpbwn7 pb_n7 VSS 4f
cpbwn8 pb_n8 VSS 4f
cpbwn9 pb_n9 VSS 4f
cpbwa ph2 VSS 25f
cpbwb ph1 VSS 25f
cpbwi VDDIO VSS 5f
cpbwo VHV VSS 8f
xdiv VHV vfb vbias VSS divider
xcmp vfb VREF sample arm_io dec vhv_ok VDDIO VSS comparator
xls_ok vhv_ok ok_v VCCD VSS ls_down

* output switch
xshift sw_on_io sw_on_iob gp VHV vbias VSS hv_shifter
xswitch gp sw_gnd_io VHV VOUT VSS hv_switch

.ends hoylift
