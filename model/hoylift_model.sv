`timescale 1ns / 1ps

module hoylift_model (
    input  logic clk, rst_n, en, prog,
    input  real  vref,
    output logic ready, fault,
    output real  vhv, vout
);

  localparam int POINTS_MAX = 64;
  localparam real SLOT_NS = 25.0;
  localparam int NAMES = 14;

  logic pump_en, sw_on, sw_gnd, arm;
  logic vhv_ok, decision, sample, ph1, ph2;
  real  charge_a, charge_b, on_conductance, ground_conductance;

  hoylift_sequencer sequencer (
      .clk, .rst_n, .en, .prog, .vhv_ok,
      .pump_en, .sw_on, .sw_gnd, .arm, .ready, .fault
  );

  hoylift_clock clock (.clk, .pump_en, .decision, .ph1, .ph2, .sample);

  hoylift_comparator comparator (.vhv, .vref, .sample, .arm, .decision, .vhv_ok);

  hoylift_pump #(.POINTS_MAX(POINTS_MAX)) pump_a (.phase(ph1), .vhv, .charge(charge_a));
  hoylift_pump #(.POINTS_MAX(POINTS_MAX)) pump_b (.phase(ph2), .vhv, .charge(charge_b));

  hoylift_switch switch_pair (.sw_on, .sw_gnd, .on_conductance, .ground_conductance);

  hoylift_load load (.charge_a, .charge_b, .on_conductance, .ground_conductance, .vhv, .vout);

  // parameter file
  string path;
  string names[0:NAMES-1] = '{
      "pump_a_vhv", "pump_a_charge_pc", "pump_b_vhv", "pump_b_charge_pc",
      "phase_delay_ns", "sample_delay_ns", "decision_delay_ns",
      "divider_ratio", "comparator_offset_mv", "vhv_load_mohm", "vhv_extra_cap_pf",
      "switch_on_ohm", "switch_delay_ns", "ground_ohm"};
  bit  given[0:NAMES-1];
  real values[0:NAMES-1][0:POINTS_MAX-1];
  int  counts[0:NAMES-1];

  function automatic bit is_number(input string word);
    int k, digits, state;
    byte c;
    // 0 sign, 1 integer part, 2 fraction, 3 exponent sign, 4 exponent digits
    state = 0;
    digits = 0;
    for (k = 0; k < word.len(); k++) begin
      c = word[k];
      if (c == "+" || c == "-") begin
        if (state == 0) state = 1;
        else if (state == 3) state = 4;
        else return 0;
      end else if (c >= "0" && c <= "9") begin
        if (state == 0) state = 1;
        if (state == 3) state = 4;
        if (state <= 2) digits++;
      end else if (c == ".") begin
        if (state > 1) return 0;
        state = 2;
      end else if (c == "e" || c == "E") begin
        if (state > 2 || digits == 0) return 0;
        state = 3;
      end else return 0;
    end
    return digits > 0 && state != 3;
  endfunction

  function automatic int index_of(input string name);
    int k;
    for (k = 0; k < NAMES; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  task automatic read_line(input string line, input int number);
    string word, name;
    int k, start, stop, slot, found;
    real value;
    byte c;
    name = "";
    slot = -1;
    stop = line.len();
    for (k = 0; k < line.len(); k++)
      if (line[k] == "#" && stop == line.len()) stop = k;
    start = -1;
    // any control character or blank separates words
    for (k = 0; k <= stop; k++) begin
      c = (k < stop) ? line[k] : " ";
      if (c > 32) begin
        if (start < 0) start = k;
      end else if (start >= 0) begin
        word = line.substr(start, k - 1);
        start = -1;
        if (slot < 0) begin
          name = word;
          slot = index_of(name);
          if (slot < 0) $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
          if (given[slot]) $fatal(1, "%s line %0d: %s given twice", path, number, name);
          given[slot] = 1;
          counts[slot] = 0;
        end else begin
          if (!is_number(word)) $fatal(1, "%s line %0d: %s is not a number", path, number, word);
          found = $sscanf(word, "%f", value);
          if (found != 1) $fatal(1, "%s line %0d: cannot read %s", path, number, word);
          if (counts[slot] == POINTS_MAX) $fatal(1, "%s line %0d: more than %0d values", path, number, POINTS_MAX);
          values[slot][counts[slot]] = value;
          counts[slot]++;
        end
      end
    end
    if (slot >= 0 && counts[slot] == 0) $fatal(1, "%s line %0d: %s has no value", path, number, name);
  endtask

  function automatic real scalar(input string name, input real low, input real high);
    int slot;
    slot = index_of(name);
    if (counts[slot] != 1) $fatal(1, "%s: %s takes one value, has %0d", path, name, counts[slot]);
    if (!(values[slot][0] > low && values[slot][0] < high))
      $fatal(1, "%s: %s = %g lies outside (%g, %g)", path, name, values[slot][0], low, high);
    return values[slot][0];
  endfunction

  task automatic check_curve(input string level_name, input string charge_name);
    int levels, charges, k;
    levels = index_of(level_name);
    charges = index_of(charge_name);
    if (counts[levels] < 2) $fatal(1, "%s: %s needs two points at least", path, level_name);
    if (counts[levels] != counts[charges])
      $fatal(1, "%s: %s has %0d values and %s %0d", path, level_name, counts[levels], charge_name, counts[charges]);
    for (k = 1; k < counts[levels]; k++)
      if (!(values[levels][k] > values[levels][k-1])) $fatal(1, "%s: %s does not rise at point %0d", path, level_name, k);
    for (k = 0; k < counts[charges]; k++)
      if (values[charges][k] < 0.0) $fatal(1, "%s: %s is negative at point %0d", path, charge_name, k);
  endtask

  initial begin
    int fd, number, k, c;
    byte ch;
    string line;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    // read by character, since $fgets into a string cuts long lines
    number = 0;
    line = "";
    forever begin
      c = $fgetc(fd);
      if (c == -1 || c == "\n") begin
        if (c != -1 || line.len() > 0) begin
          number++;
          read_line(line, number);
        end
        line = "";
        if (c == -1) break;
      end else begin
        ch = c;
        line = {line, string'(ch)};
      end
    end
    $fclose(fd);
    for (k = 0; k < NAMES; k++) if (!given[k]) $fatal(1, "%s: %s is missing", path, names[k]);

    check_curve("pump_a_vhv", "pump_a_charge_pc");
    check_curve("pump_b_vhv", "pump_b_charge_pc");
    pump_a.points = counts[0];
    pump_b.points = counts[2];
    for (k = 0; k < counts[0]; k++) begin
      pump_a.level[k] = values[0][k];
      pump_a.amount[k] = values[1][k];
    end
    for (k = 0; k < counts[2]; k++) begin
      pump_b.level[k] = values[2][k];
      pump_b.amount[k] = values[3][k];
    end

    // each delay must end within its slot
    clock.phase_delay_ns = scalar("phase_delay_ns", 0.0, SLOT_NS);
    clock.sample_delay_ns = scalar("sample_delay_ns", 0.0, SLOT_NS);
    comparator.decision_delay_ns = scalar("decision_delay_ns", 0.0, SLOT_NS);
    comparator.divider_ratio = scalar("divider_ratio", 0.0, 1.0);
    comparator.offset_mv = scalar("comparator_offset_mv", -100.0, 100.0);
    load.vhv_load_mohm = scalar("vhv_load_mohm", 0.0, 1e6);
    load.extra_cap_pf = scalar("vhv_extra_cap_pf", -1e-9, 1e3);
    switch_pair.on_ohm = scalar("switch_on_ohm", 0.0, 1e9);
    switch_pair.delay_ns = scalar("switch_delay_ns", -1e-9, 1e4);
    switch_pair.ground_ohm = scalar("ground_ohm", 0.0, 1e9);
  end

endmodule
