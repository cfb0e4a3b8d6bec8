// Real-number model of the sram16x16 read path, written as its equations.
//
// The line's output comes D(code) = D0 + delta (fine + 16 coarse) + e_1 + ... + e_coarse
// after start, where e_b is the step error at coarse boundary b, and the replica's
// output D_rep after start. The wordline opens t_rise after the replica's output and
// closes t_fall after the line's, and SAE fires t_sae after the line's output. The
// bitline differential starts t_open after the wordline crossing, so at SAE it is
//   dV = S (D(code) + t_sae - D_rep - t_rise - t_open)
// and zero before that. A column reads its stored bit once dV reaches the sense
// threshold for that bit's polarity; under it the wordline's kick still outweighs the
// differential and the column reads the other bit, and with no differential at all it
// resolves to the sense amplifier's zero-input bit. Every parameter is fitted from a
// few characterised codes at the bench's corner and loaded by load_parameters().
`timescale 1ps/1fs

module sram16x16_model (
    input  logic        clk,
    input  logic        cen,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [5:0]  trim,
    output logic [15:0] dout
);

  // delay line and replica
  real d0_ps;
  real delta_ps;
  real boundary_ps [1:3];
  real d_rep_ps;

  // wordline and sense enable
  real t_rise_ps;
  real t_fall_ps;
  real t_sae_ps;

  // bitline and sense amplifier
  real t_open_ps;
  real slew_mv_per_ps;
  real threshold_one_mv;
  real threshold_zero_mv;
  real sae_to_dout_ps;
  logic zero_input_bit;

  bit loaded = 0;
  logic [15:0] memory [0:15];

  task automatic load_parameters(input string path);
    int file, count, index;
    int found;
    string key;
    real value;
    bit [2:0] boundaries;
    found = 0;
    boundaries = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open model parameters %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key == "boundary_ps") begin
        count = $fscanf(file, "%d %f", index, value);
        if (count != 2 || index < 1 || index > 3) $fatal(1, "bad boundary line in %s", path);
        boundary_ps[index] = value;
        boundaries[index - 1] = 1;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "no value for %s in %s", key, path);
        if (key == "d0_ps") d0_ps = value;
        else if (key == "delta_ps") delta_ps = value;
        else if (key == "d_rep_ps") d_rep_ps = value;
        else if (key == "t_rise_ps") t_rise_ps = value;
        else if (key == "t_fall_ps") t_fall_ps = value;
        else if (key == "t_sae_ps") t_sae_ps = value;
        else if (key == "t_open_ps") t_open_ps = value;
        else if (key == "slew_mv_per_ps") slew_mv_per_ps = value;
        else if (key == "threshold_one_mv") threshold_one_mv = value;
        else if (key == "threshold_zero_mv") threshold_zero_mv = value;
        else if (key == "sae_to_dout_ps") sae_to_dout_ps = value;
        else if (key == "zero_input_bit") zero_input_bit = (value > 0.5);
        else $fatal(1, "unknown parameter %s in %s", key, path);
        found++;
      end
    end
    $fclose(file);
    if (found != 12) $fatal(1, "%s gives %0d of the 12 scalar parameters", path, found);
    if (boundaries != 3'b111) $fatal(1, "%s lacks a coarse boundary", path);
    loaded = 1;
  endtask

  // start to the line's output
  function automatic real line_delay_ps(input logic [5:0] code);
    real delay;
    delay = d0_ps + delta_ps * (code[3:0] + 16 * code[5:4]);
    for (int b = 1; b <= code[5:4]; b++) delay += boundary_ps[b];
    return delay;
  endfunction

  // wordline crossing to SAE
  function automatic real window_ps(input logic [5:0] code);
    return line_delay_ps(code) + t_sae_ps - d_rep_ps - t_rise_ps;
  endfunction

  function automatic real differential_mv(input logic [5:0] code);
    real open_ps;
    open_ps = window_ps(code) - t_open_ps;
    return (open_ps > 0.0) ? slew_mv_per_ps * open_ps : 0.0;
  endfunction

  // wordline fall against SAE, positive when it falls after SAE
  function automatic real close_after_sae_ps();
    return t_fall_ps - t_sae_ps;
  endfunction

  function automatic logic column_reads(input logic stored, input real differential);
    real threshold;
    threshold = stored ? threshold_one_mv : threshold_zero_mv;
    if (differential <= 0.0) return zero_input_bit;
    return (differential >= threshold) ? stored : !stored;
  endfunction

  always @(posedge clk) begin
    if (!loaded) $fatal(1, "model used before load_parameters");
    if (cen && we) begin
      memory[addr] <= din;
    end else if (cen) begin
      logic [15:0] word;
      real differential;
      differential = differential_mv(trim);
      for (int column = 0; column < 16; column++)
        word[column] = column_reads(memory[addr][column], differential);
      dout <= #(line_delay_ps(trim) + t_sae_ps + sae_to_dout_ps) word;
    end
  end

endmodule
