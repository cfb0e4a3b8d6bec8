// Trim search on the real-number model, made by the trim controller itself. Prints its
// results as name = value lines.
`timescale 1ps/1fs

module search_tb;

  localparam real PERIOD_PS = 10000.0;
  localparam int CYCLE_LIMIT = 6000;  // every code of the full array with its idle cycles

  logic        clk = 0;
  logic        rst_n = 0;
  logic        start = 0;
  logic [5:0]  start_code;
  logic [3:0]  last_row;
  logic        mem_cen, mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din, mem_dout;
  logic [5:0]  trim, code;
  logic        busy, done, fail;

  trim_controller controller (
      .clk, .rst_n, .start, .start_code, .last_row,
      .sys_cen(1'b0), .sys_we(1'b0), .sys_addr(4'd0), .sys_din(16'h0),
      .mem_dout, .stored_code(6'd0), .stored_valid(1'b0),
      .mem_cen, .mem_we, .mem_addr, .mem_din, .trim, .code, .busy, .done, .fail);

  sram16x16_model macro (
      .clk, .cen(mem_cen), .we(mem_we), .addr(mem_addr), .din(mem_din), .trim, .dout(mem_dout));

  always #(PERIOD_PS / 2) clk = ~clk;

  // misses at each code, counted here from the macro's pins
  int misses [0:63];
  logic read_pending;
  logic [3:0] read_row;
  logic [5:0] read_code;

  always @(posedge clk) begin
    if (read_pending && mem_dout !== (read_row[0] ? 16'hAAAA : 16'h5555)) misses[read_code]++;
    read_pending <= mem_cen && !mem_we;
    read_row <= mem_addr;
    read_code <= trim;
  end

  initial begin
    string parameters;
    int first_pass, cycles, kept;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters=FILE is required");
    if (!$value$plusargs("start_code=%d", start_code)) start_code = 0;
    if (!$value$plusargs("last_row=%d", last_row)) last_row = 15;
    macro.load_parameters(parameters);
    for (int k = 0; k < 64; k++) misses[k] = 0;
    read_pending = 0;

    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (2) @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;

    cycles = 0;
    while (!done && !fail && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      // the passing code is still on trim at the edge that raises done
      #1 if (done) first_pass = trim;
    end
    if (!done && !fail) $fatal(1, "the controller neither passed nor failed in %0d cycles", CYCLE_LIMIT);

    for (int k = start_code; k <= trim; k++) $display("model_misses_%0d = %0d", k, misses[k]);
    $display("model_cycles = %0d", cycles);
    $display("model_fail = %0d", fail);
    if (done) begin
      @(negedge clk);
      #1 kept = trim;
      $display("model_c1 = %0d", first_pass);
      $display("model_code = %0d", kept);
      $display("model_d_ps = %.3f", macro.line_delay_ps(kept));
      $display("model_wl_to_sae_ps = %.3f", macro.window_ps(kept));
      $display("model_dvbl_mv = %.3f", macro.differential_mv(kept));
      $display("model_wl_fall_after_sae_ps = %.3f", macro.close_after_sae_ps());
    end
    $finish;
  end

endmodule
