// Real-number model of the sram16x16 read path: delay line and bitline discharge.
//
// A read opens the wordline at t_wl after the line starts and fires SAE at D(code).
// The rising wordline first kicks the discharging bitline up through the access
// device's channel charge, so the differential only starts to grow t_open after the
// wordline crossing. Each column's differential at SAE is then
// S * (D(code) - t_wl - t_open), and zero before that.
//
// A column with zero differential resolves as the sense amplifier does from zero
// input. Once the differential has started but is still under the threshold for
// the stored bit's polarity, the kick and the sense nodes' lag behind the bitlines
// still outweigh it, and the column reads the wrong bit. At the threshold and above
// it reads the stored bit. Parameters come from the characterisation decks of the
// same corner, loaded by load_parameters().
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

  localparam int CODES = 64;

  // characterised at the corner
  real delay_ps [0:CODES-1];
  bit  measured [0:CODES-1];
  real t_wl_ps;
  real open_offset_ps;
  real slew_mv_per_ps;
  real threshold_one_mv;
  real threshold_zero_mv;
  real sae_to_dout_ps;
  logic zero_input_bit;
  bit  loaded = 0;

  logic [15:0] memory [0:15];

  // last read, for the benches
  real last_differential_mv;
  real last_wl_to_sae_ps;
  int  unknown_codes = 0;

  task automatic load_parameters(input string path);
    int file, count, code, found;
    string key;
    real value;
    found = 0;
    for (int k = 0; k < CODES; k++) measured[k] = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open model parameters %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key == "delay_ps") begin
        count = $fscanf(file, "%d %f", code, value);
        if (count != 2 || code < 0 || code >= CODES) $fatal(1, "bad delay line in %s", path);
        delay_ps[code] = value;
        measured[code] = 1;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "no value for %s in %s", key, path);
        if (key == "t_wl_ps") t_wl_ps = value;
        else if (key == "open_offset_ps") open_offset_ps = value;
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
    if (found != 7) $fatal(1, "%s gives %0d of the 7 scalar parameters", path, found);
    if (!measured[0]) $fatal(1, "%s has no delay for code 0", path);
    loaded = 1;
  endtask

  function automatic real differential_mv(input int code);
    real open_ps;
    open_ps = delay_ps[code] - t_wl_ps - open_offset_ps;
    return (open_ps > 0.0) ? slew_mv_per_ps * open_ps : 0.0;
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
      if (!measured[trim]) begin
        // a code the decks did not characterise reads as unknown
        unknown_codes++;
        dout <= #(sae_to_dout_ps) 16'bx;
      end else begin
        differential = differential_mv(trim);
        for (int bit_index = 0; bit_index < 16; bit_index++)
          word[bit_index] = column_reads(memory[addr][bit_index], differential);
        last_differential_mv = differential;
        last_wl_to_sae_ps = delay_ps[trim] - t_wl_ps;
        dout <= #(delay_ps[trim] + sae_to_dout_ps) word;
      end
    end
  end

endmodule
