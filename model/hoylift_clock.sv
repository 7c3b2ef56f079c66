`timescale 1ns / 1ps

// Clock driver with clock skipping. Every edge of CLK opens a slot; the slot fires when PUMP_EN
// and a low decision are both present at its start, and fires the phase after the last one fired.
module hoylift_clock (
    input  logic clk,
    input  logic pump_en,
    input  logic decision,
    output logic ph1,
    output logic ph2,
    output logic sample
);

  real phase_delay_ns = 0.0;
  real sample_delay_ns = 0.0;

  logic last_ph1 = 1'b0;
  logic fire_ph1 = 1'b0;
  logic fire_ph2 = 1'b0;

  initial begin
    ph1 = 1'b0;
    ph2 = 1'b0;
    sample = 1'b0;
  end

  always @(clk) begin
    ph1 = 1'b0;
    ph2 = 1'b0;
    sample = 1'b0;
    fire_ph1 = 1'b0;
    fire_ph2 = 1'b0;
    if (pump_en !== 1'b1) last_ph1 = 1'b0;
    else if (decision === 1'b0) begin
      fire_ph1 = !last_ph1;
      fire_ph2 = last_ph1;
      last_ph1 = fire_ph1;
    end
  end

  // both delays are shorter than a slot, so neither block misses an edge
  always @(clk) begin
    #(phase_delay_ns);
    if (pump_en === 1'b1) begin
      ph1 = fire_ph1;
      ph2 = fire_ph2;
    end
  end

  always @(clk) begin
    #(sample_delay_ns);
    sample = 1'b1;
  end

  // a falling PUMP_EN ends a pulse at once
  always @(negedge pump_en) begin
    ph1 = 1'b0;
    ph2 = 1'b0;
  end

endmodule
