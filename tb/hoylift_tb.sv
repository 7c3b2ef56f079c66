`timescale 1ns / 1ps

module hoylift_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int TIMEOUT_CYCLES = 512;
  localparam int SYNC_EDGES = 3;

  // state encoding of rtl/hoylift_sequencer.sv
  localparam logic [2:0] RESET = 3'd0, OFF = 3'd1, PUMP = 3'd2, IDLE = 3'd3;
  localparam logic [2:0] BREAK_ON = 3'd4, ON = 3'd5, BREAK_OFF = 3'd6, TIMEOUT = 3'd7;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic prog = 1'b0;
  real  vref = 1.2;
  logic ready, fault;
  real  vhv, vout;

  hoylift_model dut (.clk, .rst_n, .en, .prog, .vref, .ready, .fault, .vhv, .vout);

  always #(PERIOD_NS / 2) clk = !clk;

  wire [2:0] state = dut.sequencer.state;
  wire pump_en = dut.pump_en;
  wire sw_on = dut.sw_on;
  wire sw_gnd = dut.sw_gnd;
  wire arm = dut.arm;

  int checks = 0;
  int failures = 0;
  int reset_checks = 0;
  int reset_unknown_outputs = 0;
  string case_name = "power_on";

  function automatic string state_name(input logic [2:0] code);
    case (code)
      RESET:     return "RESET";
      OFF:       return "OFF";
      PUMP:      return "PUMP";
      IDLE:      return "IDLE";
      BREAK_ON:  return "BREAK_ON";
      ON:        return "ON";
      BREAK_OFF: return "BREAK_OFF";
      TIMEOUT:   return "TIMEOUT";
      default:   return "unknown";
    endcase
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns %s: %s", $realtime, case_name, what);
    end
  endtask

  // PUMP_EN, SW_ON, SW_GND, FAULT of each state
  function automatic logic [3:0] outputs_of(input logic [2:0] code);
    case (code)
      RESET:     return 4'b0000;
      OFF:       return 4'b0010;
      PUMP:      return 4'b1010;
      IDLE:      return 4'b1010;
      BREAK_ON:  return 4'b1000;
      ON:        return 4'b1100;
      BREAK_OFF: return 4'b1000;
      default:   return 4'b0011;
    endcase
  endfunction

  function automatic bit ready_allowed(input logic [2:0] code);
    return code == IDLE || code == ON || code == BREAK_OFF;
  endfunction

  // transitions of the state table; any state may go to RESET while RST_N is low
  bit allowed[0:7][0:7];
  bit seen[0:7][0:7];
  bit reset_in[0:7];

  localparam logic [77:0] TRANSITIONS = {
      RESET, OFF, OFF, PUMP, PUMP, IDLE, PUMP, TIMEOUT, PUMP, OFF, IDLE, BREAK_ON, IDLE, OFF,
      BREAK_ON, ON, BREAK_ON, OFF, ON, BREAK_OFF, BREAK_OFF, IDLE, BREAK_OFF, OFF, TIMEOUT, OFF};

  initial for (int k = 0; k < 13; k++) allowed[TRANSITIONS[6*k+5 -: 3]][TRANSITIONS[6*k+2 -: 3]] = 1;

  // checks 1 ns after every rising edge
  logic [2:0] last_state = RESET;
  logic [2:0] ok_history = 3'b000;
  bit reset_since_last = 0;
  logic [8:0] observed;

  always @(negedge rst_n) reset_since_last = 1;

  always @(posedge clk) begin
    ok_history = {ok_history[1:0], dut.vhv_ok === 1'b1};
    #1;
    // Icarus 13 takes $isunknown of a concatenation as unknown, so the bits go through a variable
    observed = {state, pump_en, sw_on, sw_gnd, arm, ready, fault};
    check(!$isunknown(observed),
          $sformatf("outputs known (state %b, pump_en %b sw_on %b sw_gnd %b arm %b ready %b fault %b)",
                    state, pump_en, sw_on, sw_gnd, arm, ready, fault));
    check({pump_en, sw_on, sw_gnd, fault} === outputs_of(state),
          $sformatf("%s outputs: pump_en %b sw_on %b sw_gnd %b fault %b", state_name(state),
                    pump_en, sw_on, sw_gnd, fault));
    check(!(sw_on === 1'b1 && sw_gnd === 1'b1), "switch and ground device never on together");
    // READY needs a VHV_OK that has passed both synchroniser stages
    check(ready === 1'b0 || (ready_allowed(state) && ok_history[2]),
          $sformatf("READY %b in %s with VHV_OK history %b", ready, state_name(state), ok_history));
    if (state != last_state) begin
      if (state == RESET) check(reset_since_last, $sformatf("%s to RESET only by RST_N", state_name(last_state)));
      else check(allowed[last_state][state], $sformatf("transition %s to %s", state_name(last_state), state_name(state)));
      seen[last_state][state] = 1;
    end else
      check(state != BREAK_ON && state != BREAK_OFF, $sformatf("%s lasts one cycle", state_name(state)));
    last_state = state;
    reset_since_last = 0;
  end

  // inputs change at the falling edge
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic set_en(input logic value);
    @(negedge clk);
    en = value;
  endtask

  task automatic set_prog(input logic value);
    @(negedge clk);
    prog = value;
  endtask

  // rising edges to a state, -1 past the limit
  task automatic edges_to(input logic [2:0] target, input int limit, output int count);
    count = -1;
    for (int k = 1; k <= limit; k++) begin
      @(posedge clk);
      #1;
      if (state == target) begin
        count = k;
        return;
      end
    end
  endtask

  task automatic expect_state(input logic [2:0] target, input int limit, input string why);
    int count;
    edges_to(target, limit, count);
    check(count > 0, $sformatf("%s within %0d cycles (%s), state %s", state_name(target), limit, why, state_name(state)));
  endtask

  task automatic expect_after(input logic [2:0] target, input int edges, input string why);
    int count;
    edges_to(target, edges, count);
    check(count == edges, $sformatf("%s after exactly %0d edges (%s), took %0d", state_name(target), edges, why, count));
  endtask

  // outputs in reset
  task automatic outputs_in_reset(input string where);
    logic [5:0] outputs;
    outputs = {pump_en, sw_on, sw_gnd, arm, ready, fault};
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      reset_checks++;
      if ($isunknown(outputs[bit_index])) reset_unknown_outputs++;
    end
    check(outputs === 6'b0, $sformatf("RST_N %s: outputs %b, all low", where, outputs));
  endtask

  // release to OFF
  task automatic release_reset;
    int count;
    @(negedge clk);
    rst_n = 1'b1;
    check(sw_gnd === 1'b0, "SW_GND low at the release");
    edges_to(OFF, 6, count);
    check(count == SYNC_EDGES, $sformatf("OFF and SW_GND %0d edges after the release, took %0d", SYNC_EDGES, count));
    reset_checks++;
    if ($isunknown(sw_gnd)) reset_unknown_outputs++;
    check(sw_gnd === 1'b1, "SW_GND high in OFF after the reset");
  endtask

  // reset a quarter cycle into the state
  task automatic reset_test(input string where);
    logic [2:0] entered;
    #(PERIOD_NS / 4 - 1);
    entered = state;
    reset_in[entered] = 1;
    rst_n = 1'b0;
    for (int k = 0; k < 4; k++) begin
      #1;
      outputs_in_reset($sformatf("in %s (%s)", state_name(entered), where));
      if (k < 3) #(PERIOD_NS - 1);
    end
    release_reset;
  endtask

  task automatic wait_in(input logic [2:0] target, input int limit);
    int count;
    if (state == target) return;
    edges_to(target, limit, count);
    check(count > 0, $sformatf("reached %s", state_name(target)));
  endtask

  // start-up from OFF to IDLE
  task automatic start_up(output real microseconds);
    realtime started;
    int count;
    set_en(1'b1);
    started = $realtime;
    edges_to(PUMP, 6, count);
    check(count == SYNC_EDGES, $sformatf("PUMP_EN %0d edges after EN, took %0d", SYNC_EDGES, count));
    edges_to(IDLE, 400, count);
    microseconds = ($realtime - started) / 1000.0;
    check(count > 0 && microseconds < 10.0, $sformatf("READY within 10 us of EN, took %.2f us", microseconds));
    check(ready === 1'b1, "READY high in IDLE after the start-up");
    check(vhv > 7.76, $sformatf("VHV %.3f V at READY", vhv));
  endtask

  task automatic shut_down;
    set_en(1'b0);
    wait_in(OFF, 8);
  endtask

  // discharge after a shut-down
  task automatic discharge;
    while (vhv > 0.5) cycles(20);
  endtask

  task automatic fresh_start;
    real microseconds;
    discharge;
    start_up(microseconds);
  endtask

  task automatic close_switch;
    fresh_start;
    set_prog(1'b1);
    wait_in(ON, 6);
    cycles(10);
  endtask

  task automatic regulation(input real microseconds, input bit closed);
    real low = 100.0, high = -100.0;
    int samples = int'(microseconds * 1000.0 / PERIOD_NS);
    bit ready_held = 1;
    for (int k = 0; k < samples; k++) begin
      @(negedge clk);
      if (vhv < low) low = vhv;
      if (vhv > high) high = vhv;
      ready_held &= ready === 1'b1;
    end
    check(low >= 7.76 && high <= 8.24, $sformatf("VHV %.3f to %.3f V within 7.76 to 8.24 V", low, high));
    check(ready_held, "READY held in regulation");
    if (closed) check(vout > 7.6, $sformatf("VOUT %.3f V above 7.6 V with the switch closed", vout));
    else check(vout < 0.05, $sformatf("VOUT %.3f V grounded", vout));
  endtask

  // one forced high decision
  task automatic isolated_high;
    @(posedge dut.sample);
    force dut.comparator.decision = 1'b1;
    #(dut.comparator.decision_delay_ns + 1.0);
    release dut.comparator.decision;
  endtask

  task automatic count_cycles_until_fault(output int count);
    count = 0;
    @(posedge pump_en);
    while (fault !== 1'b1 && count < 2 * TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      count++;
    end
  endtask

  initial begin
    real microseconds;
    int count;
    realtime closed;

    real charge;

    // power-on reset before the first edge
    rst_n = 1'b0;
    #1;
    outputs_in_reset("at power-on");
    reset_in[RESET] = 1;
    cycles(3);
    release_reset;
    cycles(5);

    case_name = "start_up";
    start_up(microseconds);
    $display("start_up_us = %.3f", microseconds);

    case_name = "regulation_open";
    regulation(3.0, 0);

    case_name = "prog_long";
    set_prog(1'b1);
    expect_after(BREAK_ON, SYNC_EDGES, "PROG through the synchroniser");
    check(ready === 1'b0 && arm === 1'b0, "READY and ARM low at BREAK_ON, so VHV_OK is taken afresh");
    expect_after(ON, 1, "one cycle of break before make");
    closed = $realtime;
    while (vout < 7.6 && $realtime - closed < 5000.0) @(negedge clk);
    check(vout >= 7.6 && $realtime - closed < 3000.0,
          $sformatf("VOUT at 7.6 V within 3 us of SW_ON, took %.2f us", ($realtime - closed) / 1000.0));
    while (ready !== 1'b1 && $realtime - closed < 5000.0) @(negedge clk);
    check(ready === 1'b1 && state == ON, "READY again in ON after a fresh VHV_OK");
    regulation(4.0, 1);
    set_prog(1'b0);
    expect_after(BREAK_OFF, SYNC_EDGES, "PROG low through the synchroniser");
    expect_after(IDLE, 1, "one cycle of break before the ground device");
    cycles(20);
    check(vout < 0.1, $sformatf("VOUT %.3f V grounded after the closing", vout));

    // PROG between sampling edges
    case_name = "prog_short";
    while (ready !== 1'b1) @(negedge clk);
    @(negedge clk);
    #5 prog = 1'b1;
    #10 prog = 1'b0;
    cycles(10);
    check(state == IDLE && sw_gnd === 1'b1, "PROG pulse of 10 ns between edges ignored");

    // one-cycle PROG
    set_prog(1'b1);
    set_prog(1'b0);
    expect_after(BREAK_ON, SYNC_EDGES - 1, "one-cycle PROG");
    expect_after(ON, 1, "BREAK_ON to ON");
    expect_after(BREAK_OFF, 1, "PROG already low");
    expect_after(IDLE, 1, "BREAK_OFF to IDLE");

    // PROG held while READY is low
    case_name = "prog_waits_for_ready";
    set_prog(1'b1);
    cycles(2);
    check(state == IDLE && ready === 1'b0, "PROG waits in IDLE while READY is low");
    wait_in(BREAK_ON, 200);
    check(ok_history[2] === 1'b1, "BREAK_ON only after VHV_OK came through");
    set_prog(1'b0);
    wait_in(IDLE, 8);
    while (ready !== 1'b1) @(negedge clk);

    // EN low in each state
    case_name = "en_low_idle";
    shut_down;
    check(pump_en === 1'b0 && sw_gnd === 1'b1, "IDLE to OFF: pump off, VOUT grounded");

    case_name = "en_low_pump";
    discharge;
    set_en(1'b1);
    wait_in(PUMP, 6);
    cycles(20);
    set_en(1'b0);
    expect_after(OFF, SYNC_EDGES, "EN low in PUMP");

    case_name = "en_low_break_on";
    fresh_start;
    set_prog(1'b1);
    set_en(1'b0);
    expect_after(BREAK_ON, SYNC_EDGES - 1, "PROG one cycle ahead of EN");
    expect_after(OFF, 1, "EN low in BREAK_ON");
    check(sw_on === 1'b0, "the switch never closed");
    prog = 1'b0;

    case_name = "en_low_on";
    close_switch;
    set_en(1'b0);
    expect_after(BREAK_OFF, SYNC_EDGES, "EN low in ON with PROG high");
    expect_after(OFF, 1, "BREAK_OFF with EN low");
    prog = 1'b0;

    case_name = "en_low_break_off";
    close_switch;
    set_prog(1'b0);
    set_en(1'b0);
    expect_after(BREAK_OFF, SYNC_EDGES - 1, "PROG low one cycle ahead of EN");
    expect_after(OFF, 1, "EN low in BREAK_OFF");

    case_name = "en_low_off";
    cycles(10);
    check(state == OFF && sw_gnd === 1'b1, "OFF stays OFF with EN low");

    // timeout with VHV_OK stuck low
    case_name = "timeout";
    discharge;
    force dut.vhv_ok = 1'b0;
    fork
      set_en(1'b1);
      count_cycles_until_fault(count);
    join
    check(count == TIMEOUT_CYCLES, $sformatf("FAULT %0d cycles after PUMP_EN, took %0d", TIMEOUT_CYCLES, count));
    check(pump_en === 1'b0 && ready === 1'b0 && sw_gnd === 1'b1, "TIMEOUT: pump off, no READY, VOUT grounded");
    release dut.vhv_ok;
    cycles(40);
    check(state == TIMEOUT && fault === 1'b1, "TIMEOUT held while EN stays high");

    case_name = "en_low_timeout";
    set_en(1'b0);
    expect_after(OFF, SYNC_EDGES, "EN low in TIMEOUT");
    check(fault === 1'b0, "FAULT cleared in OFF");

    // VREF absent
    case_name = "vref_absent";
    discharge;
    vref = 0.0;
    charge = dut.charge_a + dut.charge_b;
    fork
      set_en(1'b1);
      count_cycles_until_fault(count);
    join
    check(count == TIMEOUT_CYCLES, $sformatf("FAULT %0d cycles after PUMP_EN, took %0d", TIMEOUT_CYCLES, count));
    check(dut.charge_a + dut.charge_b == charge, "no pump event without VREF");
    shut_down;
    vref = 1.2;

    // isolated high decisions
    case_name = "isolated_high_first";
    set_en(1'b1);
    @(posedge arm);
    isolated_high;
    cycles(20);
    check(dut.vhv_ok === 1'b0 && state == PUMP, "first decision high after ARM: no VHV_OK");
    wait_in(IDLE, 400);
    check(vhv > 7.76, $sformatf("VHV %.3f V at READY", vhv));
    shut_down;

    case_name = "isolated_high_ramp";
    discharge;
    set_en(1'b1);
    wait_in(PUMP, 6);
    cycles(10);
    isolated_high;
    #(PERIOD_NS / 2);
    check(dut.vhv_ok === 1'b1, "one high decision after lows sets VHV_OK");
    cycles(1);
    check(dut.vhv_ok === 1'b1, "VHV_OK held through the next low decisions");
    edges_to(IDLE, 4, count);
    check(count > 0 && ready === 1'b1, "the synchroniser takes a single high decision");
    $display("isolated_high_vhv = %.3f", vhv);
    shut_down;

    // RST_N in each state
    case_name = "reset_off";
    discharge;
    cycles(2);
    reset_test("EN low");

    case_name = "reset_pump";
    set_en(1'b1);
    wait_in(PUMP, 8);
    cycles(5);
    reset_test("ramp");
    wait_in(PUMP, 8);

    case_name = "reset_idle";
    wait_in(IDLE, 400);
    cycles(5);
    reset_test("regulated");
    wait_in(IDLE, 400);

    case_name = "reset_break_on";
    set_prog(1'b1);
    wait_in(BREAK_ON, 200);
    reset_test("PROG high");
    wait_in(IDLE, 400);

    case_name = "reset_on";
    wait_in(ON, 200);
    cycles(10);
    reset_test("switch closed");

    case_name = "reset_break_off";
    wait_in(ON, 400);
    cycles(10);
    set_prog(1'b0);
    wait_in(BREAK_OFF, 6);
    reset_test("PROG low");

    case_name = "reset_timeout";
    shut_down;
    discharge;
    force dut.vhv_ok = 1'b0;
    set_en(1'b1);
    wait_in(TIMEOUT, TIMEOUT_CYCLES + 10);
    release dut.vhv_ok;
    cycles(3);
    reset_test("EN high");
    shut_down;
    cycles(3);

    // state table coverage
    case_name = "coverage";
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (allowed[from][to])
          check(seen[from][to], $sformatf("transition %s to %s driven", state_name(from), state_name(to)));
    for (int code = 0; code < 8; code++)
      check(reset_in[code], $sformatf("RST_N applied in %s", state_name(code)));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_checks = %0d", reset_checks);
    $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
    $display("seq_done = 1");
    $finish;
  end

  // time limit
  initial begin
    #5_000_000;
    $display("FAIL run did not finish in 5 ms");
    $fatal(1, "time limit");
  end

endmodule
