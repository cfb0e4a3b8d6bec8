// Trim search on the real-number model: from start_code upward, write a
// checkerboard into every row, read it back, and keep the first passing code
// plus two. Prints its results as name = value lines.
`timescale 1ps/1fs

module search_tb;

  localparam real PERIOD_PS = 10000.0;

  logic        clk = 0;
  logic        cen = 0;
  logic        we = 0;
  logic [3:0]  addr = 0;
  logic [15:0] din = 0;
  logic [5:0]  trim = 6'd63;
  logic [15:0] dout;

  sram16x16_model macro (.*);

  always #(PERIOD_PS / 2) clk = ~clk;

  function automatic logic [15:0] pattern(input int row);
    return row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  // inputs launch on the falling edge, half a period ahead of the capturing edge
  task automatic access(input logic write, input int row, input logic [15:0] data);
    @(negedge clk);
    cen = 1;
    we = write;
    addr = row[3:0];
    din = data;
    @(negedge clk);
    cen = 0;
  endtask

  task automatic check_code(input int code, input int last_row, output int misses);
    logic [15:0] expected;
    misses = 0;
    trim = code[5:0];
    for (int row = 0; row <= last_row; row++) access(1, row, pattern(row));
    for (int row = 0; row <= last_row; row++) begin
      access(0, row, 16'h0);
      // the read captured one edge ago is compared at the next rising edge
      @(posedge clk);
      expected = pattern(row);
      if (dout !== expected) misses++;
    end
  endtask

  initial begin
    string parameters;
    int start_code, last_row, misses, first_pass, code;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters=FILE is required");
    if (!$value$plusargs("start_code=%d", start_code)) start_code = 0;
    if (!$value$plusargs("last_row=%d", last_row)) last_row = 15;
    macro.load_parameters(parameters);

    first_pass = -1;
    for (code = start_code; code < 64 && first_pass < 0; code++) begin
      check_code(code, last_row, misses);
      $display("model_misses_%0d = %0d", code, misses);
      if (misses == 0) first_pass = code;
    end

    if (first_pass < 0) begin
      $display("model_fail = 1");
      $display("model_code = 63");
    end else begin
      code = (first_pass + 2 > 63) ? 63 : first_pass + 2;
      trim = code[5:0];
      if (!macro.measured[code]) macro.unknown_codes++;
      $display("model_fail = 0");
      $display("model_c1 = %0d", first_pass);
      $display("model_code = %0d", code);
      $display("model_wl_to_sae_ps = %.3f", macro.delay_ps[code] - macro.t_wl_ps);
      $display("model_dvbl_mv = %.3f", macro.differential_mv(code));
    end
    $display("model_unknown_codes = %0d", macro.unknown_codes);
    $finish;
  end

endmodule
