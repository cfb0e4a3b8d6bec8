// Self-checking testbench of the trim controller driving the real-number model.
`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD_PS = 10000.0;
  localparam int CYCLE_LIMIT = 6000;  // a full-array search over every code with its idle cycles
  localparam logic [5:0] UNTRIMMED_CODE = 6'd47;
  localparam int SLOW_CODE = 48;
  localparam int LAST_CODE = 63;
  localparam int OUTPUT_BITS = 37;

  logic        clk = 0;
  logic        rst_n = 1;
  logic        start = 0;
  logic [5:0]  start_code = 0;
  logic [3:0]  last_row = 15;
  logic        sys_cen = 0, sys_we = 0;
  logic [3:0]  sys_addr = 0;
  logic [15:0] sys_din = 0;
  logic [5:0]  stored_code = 0;
  logic        stored_valid = 0;

  logic        mem_cen, mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din, mem_dout, macro_dout;
  logic [5:0]  trim, code;
  logic        busy, done, fail;

  trim_controller controller (
      .clk, .rst_n, .start, .start_code, .last_row, .sys_cen, .sys_we, .sys_addr, .sys_din,
      .mem_dout, .stored_code, .stored_valid,
      .mem_cen, .mem_we, .mem_addr, .mem_din, .trim, .code, .busy, .done, .fail);

  sram16x16_model macro (
      .clk, .cen(mem_cen), .we(mem_we), .addr(mem_addr), .din(mem_din), .trim, .dout(macro_dout));

  always #(PERIOD_PS / 2) clk = ~clk;

  // dout as the controller sees it
  // The model's dout is unknown until its first read, so it is tied low over the first
  // reset to keep every controller input known there. x_mask puts X on chosen bits.
  logic        dout_tied = 1;
  logic [15:0] x_mask = '0;
  assign mem_dout = dout_tied ? 16'h0000 : (macro_dout ^ x_mask);

  string case_name;
  int failures = 0;
  int checks = 0;
  int reset_unknown = 0;

  task automatic check(input bit ok, input string reason);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0d ps: %s", case_name, $time, reason);
    end
  endtask

  function automatic logic [15:0] checkerboard(input int row);
    return row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  // expected reads, from the model's loaded parameters and the read-path equations
  function automatic real line_delay_ps(input int value);
    int fine, coarse;
    real delay;
    fine = value % 16;
    coarse = value / 16;
    delay = macro.d0_ps + macro.delta_ps * (fine + 16 * coarse);
    for (int b = 1; b <= coarse; b++) delay += macro.boundary_ps[b];
    return delay;
  endfunction

  function automatic real differential_mv(input int value);
    real open_ps;
    open_ps = line_delay_ps(value) + macro.t_sae_ps - macro.d_rep_ps - macro.t_rise_ps - macro.t_open_ps;
    return (open_ps > 0.0) ? macro.slew_mv_per_ps * open_ps : 0.0;
  endfunction

  function automatic logic bit_read(input logic stored, input int value);
    real differential, threshold;
    differential = differential_mv(value);
    threshold = stored ? macro.threshold_one_mv : macro.threshold_zero_mv;
    if (differential <= 0.0) return macro.zero_input_bit;
    return (differential >= threshold) ? stored : !stored;
  endfunction

  function automatic logic [15:0] word_read(input logic [15:0] stored, input int value);
    logic [15:0] word;
    for (int column = 0; column < 16; column++) word[column] = bit_read(stored[column], value);
    return word;
  endfunction

  // a checkerboard row holds both bit values, so one word of each parity decides a code
  function automatic bit code_passes(input int value);
    return word_read(16'h5555, value) === 16'h5555 && word_read(16'hAAAA, value) === 16'hAAAA;
  endfunction

  function automatic int first_pass(input int from);
    for (int value = from; value <= LAST_CODE; value++)
      if (code_passes(value)) return value;
    return -1;
  endfunction

  function automatic int guarded(input int pass);
    return (pass + 2 > LAST_CODE) ? LAST_CODE : pass + 2;
  endfunction

  // unknown output bits
  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {mem_cen, mem_we, mem_addr, mem_din, trim, code, busy, done, fail};
    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) count++;
    return count;
  endfunction

  task automatic count_unknown(input string when);
    int count;
    count = unknown_bits();
    reset_unknown += count;
    if (count != 0) $display("UNKNOWN %s at %0d ps: %0d output bits %s", case_name, $time, count, when);
  endtask

  // access monitor
  // Every access the macro captures while the controller is busy is counted by code.
  // trim must stay put from half a period before the capturing edge to the next
  // edge, and at codes 48 to 63 through the idle cycle after it as well.
  int   cycle = 0;
  bit   watching = 0;
  bit   quiet = 0;  // no access may reach the macro
  int   writes [0:63];
  int   reads [0:63];
  int   previous_edge;
  int   previous_trim;
  realtime trim_changed = 0;
  realtime trim_held_until = 0;
  int   slow_accesses = 0;
  int   fast_accesses = 0;

  task automatic clear_monitor();
    for (int k = 0; k <= LAST_CODE; k++) begin
      writes[k] = 0;
      reads[k] = 0;
    end
    previous_edge = -10;
    previous_trim = -1;
    trim_held_until = 0;
  endtask

  // the controller launches on the falling edge only
  always @(mem_cen or mem_we or mem_addr or mem_din or trim)
    if (watching && rst_n === 1'b1) check(clk === 1'b0, "macro pins moved while clk was high");

  always @(trim) begin
    if (rst_n === 1'b1 && $realtime < trim_held_until)
      check(0, $sformatf("trim moved to %0d while an access was in flight", trim));
    trim_changed = $realtime;
  end

  always @(posedge clk) begin
    cycle++;
    if (quiet) check(mem_cen === 1'b0, "an access reached the macro after reset");
    if (watching && rst_n === 1'b1 && mem_cen === 1'b1) begin
      int value;
      value = trim;
      // Icarus 13 reports any concatenation as unknown to $isunknown, so reduce instead
      check((^{mem_we, mem_addr, mem_din, trim}) !== 1'bx, "access with an unknown pin");
      check($realtime - trim_changed >= PERIOD_PS / 2 - 1.0, $sformatf("trim moved %0.0f ps before an access",
                                                                    $realtime - trim_changed));
      if (mem_we === 1'b1) begin
        writes[value]++;
        check(mem_din === checkerboard(mem_addr), $sformatf("row %0d written with %h", mem_addr, mem_din));
      end else begin
        reads[value]++;
      end
      if (previous_trim >= SLOW_CODE)
        check(cycle > previous_edge + 1, $sformatf("no idle cycle after an access at code %0d", previous_trim));
      if (value < SLOW_CODE && value == previous_trim)
        check(cycle == previous_edge + 1, $sformatf("idle cycle between accesses at code %0d", value));
      if (value >= SLOW_CODE && value == previous_trim)
        check(cycle == previous_edge + 2, $sformatf("not exactly one idle cycle at code %0d", value));
      if (value >= SLOW_CODE) slow_accesses++;
      else fast_accesses++;
      previous_edge = cycle;
      previous_trim = value;
      trim_held_until = $realtime + ((value >= SLOW_CODE) ? 2.0 : 1.0) * PERIOD_PS;
    end
  end

  // reset, checked at assertion, over its cycles and after release
  task automatic apply_reset(input logic valid, input logic [5:0] stored, input bit start_in_load = 0);
    logic [5:0] expected;
    stored_valid = valid;
    stored_code = stored;
    rst_n = 0;
    quiet = 1;
    trim_held_until = 0;
    #1;
    count_unknown("at reset");
    check(mem_cen === sys_cen && mem_we === sys_we && mem_addr === sys_addr && mem_din === sys_din,
          "macro pins not handed back to the system at reset");
    check(trim === UNTRIMMED_CODE && code === UNTRIMMED_CODE,
          $sformatf("code %0d and trim %0d at reset", code, trim));
    check(busy === 1'b1 && done === 1'b0 && fail === 1'b0,
          $sformatf("busy %b done %b fail %b at reset", busy, done, fail));
    repeat (3) begin
      @(posedge clk) #1 count_unknown("in reset");
      @(negedge clk) #1 count_unknown("in reset");
    end

    #(PERIOD_PS / 5);
    rst_n = 1;
    if (start_in_load) start = 1;
    #1;
    count_unknown("after reset");
    check(busy === 1'b1, "busy low before the stored code is loaded");

    // the first edge loads the stored code, and trim follows at the falling edge
    @(posedge clk) #1;
    start = 0;
    expected = valid ? stored : UNTRIMMED_CODE;
    check(code === expected, $sformatf("code %0d after reset, expected %0d", code, expected));
    check(busy === 1'b0, "busy after the stored code was loaded");
    count_unknown("after reset");
    @(negedge clk) #1;
    check(trim === expected, $sformatf("trim %0d after reset, expected %0d", trim, expected));
    count_unknown("after reset");
    repeat (3) begin
      @(posedge clk) #1 count_unknown("after reset");
      check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "a search began without start");
      @(negedge clk) #1 count_unknown("after reset");
    end
    quiet = 0;
  endtask

  // a search started at a falling edge, and its verdict against the parameters
  task automatic begin_search(input int first, input int rows);
    @(negedge clk);
    clear_monitor();
    start_code = first;
    last_row = rows - 1;
    start = 1;
    watching = 1;
    @(negedge clk);
    start = 0;
  endtask

  task automatic finish_search(input int first, input int rows, input int pass, input string name);
    int cycles, expected, last_visited;
    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk) #1;
      cycles++;
    end
    watching = 0;
    check(cycles < CYCLE_LIMIT, $sformatf("%s: no verdict in %0d cycles", name, CYCLE_LIMIT));
    if (cycles >= CYCLE_LIMIT) return;

    if (pass < 0) begin
      check(fail === 1'b1 && done === 1'b0 && code === LAST_CODE,
            $sformatf("%s: fail %b done %b code %0d, expected a failed search at 63", name, fail, done, code));
      last_visited = LAST_CODE;
    end else begin
      expected = guarded(pass);
      check(done === 1'b1 && fail === 1'b0 && code === expected,
            $sformatf("%s: done %b fail %b code %0d, expected done at %0d", name, done, fail, code, expected));
      last_visited = pass;
    end
    check(busy === 1'b0, $sformatf("%s: busy after the verdict", name));

    for (int value = 0; value <= LAST_CODE; value++) begin
      int wanted;
      wanted = (value >= first && value <= last_visited) ? rows : 0;
      check(writes[value] == wanted && reads[value] == wanted,
            $sformatf("%s: %0d writes and %0d reads at code %0d, expected %0d each", name, writes[value],
                      reads[value], value, wanted));
    end

    @(negedge clk) #1;
    check(trim === code, $sformatf("%s: trim %0d after the verdict, code %0d", name, trim, code));
  endtask

  task automatic search(input int first, input int rows, input string name);
    begin_search(first, rows);
    finish_search(first, rows, first_pass(first), name);
  endtask

  // a system access while idle
  task automatic system_access(input logic write, input logic [3:0] row, input logic [15:0] data);
    @(negedge clk);
    sys_cen = 1;
    sys_we = write;
    sys_addr = row;
    sys_din = data;
    #1;
    check(mem_cen === sys_cen && mem_we === sys_we && mem_addr === sys_addr && mem_din === sys_din,
          "system access not passed to the macro");
    @(negedge clk);
    sys_cen = 0;
    sys_we = 0;
  endtask

  task automatic system_read_back(input logic [3:0] row, input logic [15:0] data);
    logic [15:0] expected;
    expected = word_read(data, trim);
    system_access(0, row, 0);
    @(posedge clk) #1;
    check(mem_dout === expected, $sformatf("row %0d read back %h through the system pins, expected %h", row,
                                          mem_dout, expected));
  endtask

  task automatic pass_through();
    check(busy === 1'b0, "pass-through tried while busy");
    system_access(1, 4'd5, 16'h1234);
    system_access(1, 4'd10, 16'hC3A5);
    system_read_back(4'd5, 16'h1234);
    system_read_back(4'd10, 16'hC3A5);
  endtask

  // Edge cases only run a full-array search from code 0. A corner's parameters go
  // through every phase below.
  task automatic corner_phases();
    int pass, result, ignored_code;

    pass = first_pass(0);
    check(pass >= 0, "no code passes with these parameters");
    if (pass < 0) return;

    // full array from code 0, with a start pulse in the middle that must be ignored
    begin_search(0, 16);
    ignored_code = (pass + 2 + 32) % 64;
    for (int k = 0; k < CYCLE_LIMIT && writes[0] < 2; k++) @(posedge clk) #1;
    check(writes[0] == 2, "no second write at code 0");
    @(negedge clk);
    start_code = ignored_code;
    start = 1;
    @(negedge clk);
    start = 0;
    check(code === 6'd0, $sformatf("start while busy moved the code to %0d", code));
    finish_search(0, 16, pass, "full array from code 0");
    result = code;

    pass_through();

    // the search's code kept through reset only while it is stored
    apply_reset(1, result[5:0], 1);
    apply_reset(0, result[5:0]);

    // rows 0 and 1 from above code 0
    search((pass > 4) ? pass - 4 : 1, 2, "rows 0 and 1");

    // full array from code 50, every access with its idle cycle
    search(50, 16, "full array from code 50");

    // reset while searching, then a new search
    begin_search(0, 16);
    for (int k = 0; k < CYCLE_LIMIT && writes[pass > 0 ? pass - 1 : 0] < 3; k++) @(posedge clk) #1;
    check(writes[pass > 0 ? pass - 1 : 0] == 3, "no third write before the passing code");
    #(PERIOD_PS / 4);
    watching = 0;
    apply_reset(0, 0);
    search(0, 16, "full array after a reset while searching");

    // X on one bit of the first read at the passing code
    begin_search(0, 16);
    for (int k = 0; k < CYCLE_LIMIT && reads[pass] < 1; k++) @(posedge clk) #1;
    check(reads[pass] == 1, "no read at the passing code");
    x_mask[3] = 1'bx;
    @(posedge clk) #1 x_mask = '0;
    finish_search(0, 16, first_pass(pass + 1), "X on dout at the passing code");

    check(slow_accesses > 0 && fast_accesses > 0, "accesses at codes both under and over 48 not seen");
  endtask

  initial begin
    string parameters, role;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters=FILE is required");
    if (!$value$plusargs("role=%s", role)) $fatal(1, "+role=corner or +role=edge is required");
    if (role != "corner" && role != "edge") $fatal(1, "unknown role %s", role);
    case_name = parameters;
    macro.load_parameters(parameters);
    clear_monitor();

    // reset from power-up, every input known
    #(PERIOD_PS / 4);
    apply_reset(0, 0);
    dout_tied = 0;

    if (role == "corner") begin
      corner_phases();
    end else begin
      search(0, 16, "full array from code 0");
    end

    $display("first_pass = %0d", first_pass(0));
    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
