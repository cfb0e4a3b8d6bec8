// Trim controller for the search bench's d_cosim instance, with its system and stored-code inputs tied low.
`timescale 1ns/1ps

module search_top #(
    parameter logic [5:0] START_CODE = 6'd0,
    parameter logic [3:0] LAST_ROW = 4'd1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] mem_dout,
    output logic        mem_cen,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_din,
    output logic [5:0]  trim,
    output logic [5:0]  code,
    output logic        busy,
    output logic        done,
    output logic        fail
);

  trim_controller controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .start_code(START_CODE),
      .last_row(LAST_ROW),
      .sys_cen(1'b0),
      .sys_we(1'b0),
      .sys_addr(4'd0),
      .sys_din(16'd0),
      .mem_dout(mem_dout),
      .stored_code(6'd0),
      .stored_valid(1'b0),
      .mem_cen(mem_cen),
      .mem_we(mem_we),
      .mem_addr(mem_addr),
      .mem_din(mem_din),
      .trim(trim),
      .code(code),
      .busy(busy),
      .done(done),
      .fail(fail)
  );

endmodule
