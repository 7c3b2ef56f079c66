`timescale 1ns / 1ps

// VHV and VOUT nodes with the specification's loads: 20 pF and a 10 uA sink on VHV (fading to
// zero below 0.5 V), 5 pF on VOUT, plus the static load and the capacitance that the divider,
// shifter and switch put on VHV. Pump charge lands at once; the rest is integrated.
module hoylift_load #(
    parameter real STEP_NS = 1.0
) (
    input  real charge_a,
    input  real charge_b,
    input  real on_conductance,
    input  real ground_conductance,
    output real vhv,
    output real vout
);

  localparam real VHV_CAP_PF = 20.0;
  localparam real VOUT_CAP_PF = 5.0;
  localparam real SINK_UA = 10.0;
  localparam real SINK_KNEE_V = 0.5;

  real extra_cap_pf = 0.0;
  real vhv_load_mohm = 0.0;

  real charge_seen = 0.0;
  real updated_ns = 0.0;

  initial begin
    vhv = 0.0;
    vout = 0.0;
  end

  function automatic real sink_ua(input real v);
    if (v <= 0.0) return 0.0;
    if (v >= SINK_KNEE_V) return SINK_UA;
    return SINK_UA * v / SINK_KNEE_V;
  endfunction

  // Backward Euler over dt: the switch and the low-side device are solved implicitly, because their
  // time constants (a few ns) are near the step, and the slow sink and divider explicitly.
  task automatic advance;
    real dt, hv_k, out_k, g, gg, drain_ua, a11, a12, a22, b1, b2, det;
    dt = $realtime - updated_ns;
    if (dt > 0.0) begin
      hv_k = (VHV_CAP_PF + extra_cap_pf) / dt;
      out_k = VOUT_CAP_PF / dt;
      g = 1e3 * on_conductance;
      gg = 1e3 * ground_conductance;
      drain_ua = sink_ua(vhv) + vhv / vhv_load_mohm;
      a11 = hv_k + g;
      a12 = -g;
      a22 = out_k + g + gg;
      b1 = hv_k * vhv - 1e-3 * drain_ua;
      b2 = out_k * vout;
      det = a11 * a22 - a12 * a12;
      vhv = (b1 * a22 - a12 * b2) / det;
      vout = (a11 * b2 - a12 * b1) / det;
      updated_ns = $realtime;
    end
  endtask

  always #(STEP_NS) advance();

  always @(charge_a or charge_b or on_conductance or ground_conductance) begin
    advance();
    vhv = vhv + (charge_a + charge_b - charge_seen) / (VHV_CAP_PF + extra_cap_pf);
    charge_seen = charge_a + charge_b;
  end

endmodule
