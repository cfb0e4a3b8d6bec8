* sram16x16 timing path: delay line, replica, WLE stages and dummy row at one code

* code 9 is the typical corner's trimmed code
.param code=9
vdd vdd 0 {vdd}
vstart start_in 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* the path under test, row 0 selected
xdl start trim0 trim1 trim2 trim3 trim4 trim5 wler done_b vdd 0 delay_line
xdec 0 0 0 0 wler 0 done_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae vdd 0 row_decoder

* row 0's cells on precharged bitlines, 10 fF of wordline wire; the other rows stay low
xc0 vdd vdd wl0 vdd 0 bitcell
xc1 vdd vdd wl0 vdd 0 bitcell
xc2 vdd vdd wl0 vdd 0 bitcell
xc3 vdd vdd wl0 vdd 0 bitcell
xc4 vdd vdd wl0 vdd 0 bitcell
xc5 vdd vdd wl0 vdd 0 bitcell
xc6 vdd vdd wl0 vdd 0 bitcell
xc7 vdd vdd wl0 vdd 0 bitcell
xc8 vdd vdd wl0 vdd 0 bitcell
xc9 vdd vdd wl0 vdd 0 bitcell
xc10 vdd vdd wl0 vdd 0 bitcell
xc11 vdd vdd wl0 vdd 0 bitcell
xc12 vdd vdd wl0 vdd 0 bitcell
xc13 vdd vdd wl0 vdd 0 bitcell
xc14 vdd vdd wl0 vdd 0 bitcell
xc15 vdd vdd wl0 vdd 0 bitcell
cw_wl0 wl0 0 10f

* SAE load: every column's sense amplifier and output latch, and 10 fF of line
xs0 vdd vdd sae s0 sb0 vdd 0 sense_amp
xo0 s0 sb0 dout0 vdd 0 output_latch
xs1 vdd vdd sae s1 sb1 vdd 0 sense_amp
xo1 s1 sb1 dout1 vdd 0 output_latch
xs2 vdd vdd sae s2 sb2 vdd 0 sense_amp
xo2 s2 sb2 dout2 vdd 0 output_latch
xs3 vdd vdd sae s3 sb3 vdd 0 sense_amp
xo3 s3 sb3 dout3 vdd 0 output_latch
xs4 vdd vdd sae s4 sb4 vdd 0 sense_amp
xo4 s4 sb4 dout4 vdd 0 output_latch
xs5 vdd vdd sae s5 sb5 vdd 0 sense_amp
xo5 s5 sb5 dout5 vdd 0 output_latch
xs6 vdd vdd sae s6 sb6 vdd 0 sense_amp
xo6 s6 sb6 dout6 vdd 0 output_latch
xs7 vdd vdd sae s7 sb7 vdd 0 sense_amp
xo7 s7 sb7 dout7 vdd 0 output_latch
xs8 vdd vdd sae s8 sb8 vdd 0 sense_amp
xo8 s8 sb8 dout8 vdd 0 output_latch
xs9 vdd vdd sae s9 sb9 vdd 0 sense_amp
xo9 s9 sb9 dout9 vdd 0 output_latch
xs10 vdd vdd sae s10 sb10 vdd 0 sense_amp
xo10 s10 sb10 dout10 vdd 0 output_latch
xs11 vdd vdd sae s11 sb11 vdd 0 sense_amp
xo11 s11 sb11 dout11 vdd 0 output_latch
xs12 vdd vdd sae s12 sb12 vdd 0 sense_amp
xo12 s12 sb12 dout12 vdd 0 output_latch
xs13 vdd vdd sae s13 sb13 vdd 0 sense_amp
xo13 s13 sb13 dout13 vdd 0 output_latch
xs14 vdd vdd sae s14 sb14 vdd 0 sense_amp
xo14 s14 sb14 dout14 vdd 0 output_latch
xs15 vdd vdd sae s15 sb15 vdd 0 sense_amp
xo15 s15 sb15 dout15 vdd 0 output_latch
cw_sae sae 0 10f

.tran 10p 5n
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
meas tran opened when v(wl0)=$&half rise=1
meas tran closed when v(wl0)=$&half fall=1
meas tran fired when v(sae)=$&half rise=1
meas tran started when v(start)=$&half rise=1
let window_ps = (fired - opened) * 1e12
let wl_fall_after_sae_ps = (closed - fired) * 1e12
let d_ps = (fired - started) * 1e12
echo "window_ps = $&window_ps"
echo "wl_fall_after_sae_ps = $&wl_fall_after_sae_ps"
echo "d_ps = $&d_ps"
.endc
.end
