`timescale 1ns / 1ps

// whole-IP start-up stimulus, PROG low
module model_tb;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, prog = 1'b0;
  logic ready, fault;
  real vref, vhv, vout;
  real rst_ns, en_ns, stop_ns, trace_ns;
  string trace_path;
  int trace;

  hoylift_model dut (.clk, .rst_n, .en, .prog, .vref, .ready, .fault, .vhv, .vout);

  always @(posedge dut.pump_en) $display("pump_en_ns = %.3f", $realtime);

  // edges are taken at their midpoints
  always begin
    #0.5 clk = 1'b1;
    #25.0 clk = 1'b0;
    #24.5;
  end

  initial begin
    if (!$value$plusargs("rst_ns=%f", rst_ns)) $fatal(1, "no +rst_ns");
    if (!$value$plusargs("en_ns=%f", en_ns)) $fatal(1, "no +en_ns");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref");
    if (!$value$plusargs("trace_ns=%f", trace_ns)) trace_ns = 5.0;
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace=PATH");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_path);
    $fdisplay(trace, "time_ns vhv vout ready fault");
    fork
      begin
        #(rst_ns + 0.5) rst_n = 1'b1;
      end
      begin
        // EN meets a clock edge at the pins, and the transistor run takes it at that edge
        #(en_ns + 0.499) en = 1'b1;
      end
    join_none
    while ($realtime <= stop_ns) begin
      $fdisplay(trace, "%.3f %.6f %.6f %b %b", $realtime, vhv, vout, ready, fault);
      #(trace_ns);
    end
    $fclose(trace);
    $finish;
  end

endmodule
