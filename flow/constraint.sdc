# trim_controller at the macro's 100 MHz clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every port delay counts from the edge at the clk port, which clocks the macro too, so
# the controller's own clock tree latency is paid on each port path.
set to_macro [get_ports {mem_cen mem_we mem_addr[*] mem_din[*] trim[*]}]
set from_system [get_ports {sys_cen sys_we sys_addr[*] sys_din[*]}]
set from_chip [get_ports {start start_code[*] last_row[*] stored_code[*] stored_valid}]
set to_chip [get_ports {code[*] busy done fail}]

# Macro inputs
# The macro captures on the rising edge with about 0.3 ns of setup and hold. Our own
# launches and the system's pass-through both start at the falling edge.
set_output_delay -clock clk -max 0.3 $to_macro
set_output_delay -clock clk -min -0.3 $to_macro
set_input_delay -clock clk -clock_fall -max 1.5 $from_system
set_input_delay -clock clk -clock_fall -min 0.15 $from_system

# Macro read data
# dout settles 2 to 5 ns after the rising edge that starts the read.
set_input_delay -clock clk -max 5.0 [get_ports {mem_dout[*]}]
set_input_delay -clock clk -min 2.0 [get_ports {mem_dout[*]}]

# Chip registers
# The reset is released by the chip's synchroniser on the rising edge, so it is timed
# like any other register output and recovery and removal are checked. The falling-edge
# registers leave it half a period to recover.
set_input_delay -clock clk -max 2.0 [concat $from_chip [get_ports rst_n]]
set_input_delay -clock clk -min 0.15 [concat $from_chip [get_ports rst_n]]
set_output_delay -clock clk -max 2.0 $to_chip
set_output_delay -clock clk -min 0.0 $to_chip
