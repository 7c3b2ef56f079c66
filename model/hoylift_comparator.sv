`timescale 1ns / 1ps

// Divider and comparator. One decision a slot, on the tap against VREF with the measured offset,
// after the measured delay. ARM low holds the decision high and clears both flags.
module hoylift_comparator (
    input  real  vhv,
    input  real  vref,
    input  logic sample,
    input  logic arm,
    output logic decision,
    output logic vhv_ok
);

  real divider_ratio, offset_mv, decision_delay_ns;
  logic seen, high;

  initial begin
    decision = 1'b1;
    seen = 1'b0;
    vhv_ok = 1'b0;
  end

  always @(posedge sample) begin
    high = divider_ratio * vhv - vref >= 1e-3 * offset_mv;
    #(decision_delay_ns);
    if (arm === 1'b1) begin
      decision = high;
      // the flags read the decision back, so a forced decision counts too
      if (decision === 1'b0) seen = 1'b1;
      else if (decision === 1'b1 && seen) vhv_ok = 1'b1;
    end
  end

  always @(arm) begin
    if (arm !== 1'b1) begin
      decision = 1'b1;
      seen = 1'b0;
      vhv_ok = 1'b0;
    end
  end

endmodule
