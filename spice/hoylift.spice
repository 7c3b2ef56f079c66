* hoylift top level
.include pump_branch_wells.spice

* sequencer boundary
.model hoylift_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hoylift_sequencer.vvp"]
* one threshold: a band between in_low and in_high passes an unknown, and Icarus takes 0-x-1 as two
* rising edges of the clock
.model hoylift_to_logic adc_bridge(in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p)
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
xpump_a ph1 ph2 VDDIO VHV VSS pump_branch_wells
xpump_b ph2 ph1 VDDIO VHV VSS pump_branch_wells
xdiv VHV vfb vbias VSS divider
xcmp vfb VREF sample arm_io dec vhv_ok VDDIO VSS comparator
xls_ok vhv_ok ok_v VCCD VSS ls_down

* output switch
xshift sw_on_io sw_on_iob gp VHV vbias VSS hv_shifter
xswitch gp sw_gnd_io VHV VOUT VSS hv_switch

.ends hoylift
