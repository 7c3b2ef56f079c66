`timescale 1ns / 1ps

// High-side switch and low-side device, as conductances in siemens for the node solver.
module hoylift_switch (
    input  logic sw_on, sw_gnd,
    output real  on_conductance = 0.0,
    output real  ground_conductance = 0.0
);

  real on_ohm, ground_ohm, delay_ns;

  // the gate takes delay_ns to come down from VHV after SW_ON; opening is taken as immediate
  always @(sw_on) begin
    if (sw_on === 1'b1) begin
      #(delay_ns);
      if (sw_on === 1'b1) on_conductance = 1.0 / on_ohm;
    end else on_conductance = 0.0;
  end

  always @(sw_gnd) ground_conductance = (sw_gnd === 1'b1) ? 1.0 / ground_ohm : 0.0;

endmodule
