// Trim controller for sram16x16. While idle it passes the system's accesses to the
// macro; on start it steps the code up from start_code, writing and reading back a
// checkerboard in rows 0 to last_row at each code, and keeps the first passing code plus
// two. Macro inputs launch on the falling edge, and a die's stored code is loaded into
// the code register on the first edge after reset.
`timescale 1ns/1ps

module trim_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  start_code,
    input  logic [3:0]  last_row,
    input  logic        sys_cen,
    input  logic        sys_we,
    input  logic [3:0]  sys_addr,
    input  logic [15:0] sys_din,
    input  logic [15:0] mem_dout,
    input  logic [5:0]  stored_code,
    input  logic        stored_valid,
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

  localparam logic [5:0] UNTRIMMED_CODE = 6'd47;  // reads on every die with an idle cycle after each access
  localparam logic [5:0] LAST_CODE = 6'd63;

  typedef enum logic [2:0] {LOAD, IDLE, WRITE, READ, DRAIN} state_t;

  state_t      state;
  logic [3:0]  row;
  logic [3:0]  rows_last;    // last_row, held for the search
  logic        gap;          // the next cycle is the idle cycle after an access at codes 48 to 63
  logic        miss;         // a read at this code has miscompared
  logic        drained;      // DRAIN has waited one cycle

  // the access decided at this rising edge, launched at the next falling edge
  logic        issue_cen, issue_we;
  logic [3:0]  issue_row;
  // the access the macro captured at the last rising edge, compared at this one
  logic        captured_read;
  logic [3:0]  captured_row;

  function automatic logic [15:0] checkerboard(input logic [3:0] r);
    return r[0] ? 16'hAAAA : 16'h5555;
  endfunction

  wire slow_code = (code >= 6'd48);
  wire this_miss = captured_read && (mem_dout !== checkerboard(captured_row));
  wire [6:0] guarded = {1'b0, code} + 7'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= LOAD;
      code <= UNTRIMMED_CODE;
      row <= 4'd0;
      rows_last <= 4'd0;
      gap <= 1'b0;
      miss <= 1'b0;
      drained <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      issue_cen <= 1'b0;
      issue_we <= 1'b0;
      issue_row <= 4'd0;
      captured_read <= 1'b0;
      captured_row <= 4'd0;
    end else begin
      // the read captured one edge ago is compared now; the access launched at the last
      // falling edge is the one the macro captures at this edge
      if (this_miss) miss <= 1'b1;
      captured_read <= issue_cen && !issue_we;
      captured_row <= issue_row;
      issue_cen <= 1'b0;
      issue_we <= 1'b0;

      case (state)
        LOAD: begin
          if (stored_valid) code <= stored_code;
          state <= IDLE;
        end

        IDLE: begin
          if (start) begin
            state <= WRITE;
            code <= start_code;
            rows_last <= last_row;
            row <= 4'd0;
            gap <= 1'b0;
            miss <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
          end
        end

        WRITE, READ: begin
          if (gap) begin
            gap <= 1'b0;
          end else begin
            issue_cen <= 1'b1;
            issue_we <= (state == WRITE);
            issue_row <= row;
            gap <= slow_code;
            if (row == rows_last) begin
              row <= 4'd0;
              drained <= 1'b0;
              if (state == WRITE) state <= READ;
              else state <= DRAIN;
            end else begin
              row <= row + 4'd1;
            end
          end
        end

        DRAIN: begin
          // The last read is captured at the first edge here and compared at the second.
          // At codes 48 to 63 the verdict waits one edge more, because trim must hold
          // through that read's idle cycle.
          if (!drained) begin
            drained <= 1'b1;
          end else if (gap) begin
            gap <= 1'b0;
          end else if (!(miss || this_miss)) begin
            code <= guarded[6] || guarded[5:0] > LAST_CODE ? LAST_CODE : guarded[5:0];
            done <= 1'b1;
            state <= IDLE;
          end else if (code == LAST_CODE) begin
            fail <= 1'b1;
            state <= IDLE;
          end else begin
            code <= code + 6'd1;
            row <= 4'd0;
            gap <= 1'b0;
            miss <= 1'b0;
            state <= WRITE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // launch on the falling edge
  // The macro registers din at every edge, and a changed din moves its write driver's gates,
  // which kicks the bitlines by about 25 mV. The write data therefore changes on writes only
  // and holds through the reads.
  logic       drive;
  logic       launch_cen, launch_we;
  logic [3:0] launch_row;
  logic       launch_odd;  // the last written row was odd

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drive <= 1'b0;
      launch_cen <= 1'b0;
      launch_we <= 1'b0;
      launch_row <= 4'd0;
      launch_odd <= 1'b0;
      trim <= UNTRIMMED_CODE;
    end else begin
      drive <= (state == WRITE || state == READ || state == DRAIN);
      launch_cen <= issue_cen;
      launch_we <= issue_we;
      launch_row <= issue_row;
      if (issue_cen && issue_we) launch_odd <= issue_row[0];
      trim <= code;
    end
  end

  assign busy = (state != IDLE);  // loading the stored code, or searching
  assign mem_cen = drive ? launch_cen : sys_cen;
  assign mem_we = drive ? launch_we : sys_we;
  assign mem_addr = drive ? launch_row : sys_addr;
  assign mem_din = drive ? (launch_odd ? 16'hAAAA : 16'h5555) : sys_din;

endmodule
