`timescale 1ns / 1ps

// One pump branch. Each phase pulse moves the charge of its measured curve, taken at VHV as it
// stands when the pulse begins, onto VHV. charge is the running total in pC.
module hoylift_pump #(
    parameter int POINTS_MAX = 64
) (
    input  logic phase,
    input  real  vhv,
    output real  charge
);

  real level[0:POINTS_MAX-1];
  real amount[0:POINTS_MAX-1];
  int  points = 0;

  function automatic real per_event(input real v);
    int k;
    if (points == 0) $fatal(1, "%m: no charge curve loaded");
    if (v <= level[0]) return amount[0];
    for (k = 1; k < points; k++)
      if (v < level[k])
        return amount[k-1] + (amount[k] - amount[k-1]) * (v - level[k-1]) / (level[k] - level[k-1]);
    return amount[points-1];
  endfunction

  initial charge = 0.0;

  always @(posedge phase) charge = charge + per_event(vhv);

endmodule
