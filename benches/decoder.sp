* row_decoder with its wordline and sense enable loads: address change, read, address change, write
.csparam vhalf={vdd/2}

* supplies: decoder, input drivers, loads
vdec vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 {vdd}

* 16 cells' access devices on one wordline, bitlines precharged to vdd
* One device of each cell has its source at the cell's low node and the other has both ends at
* the precharged bitline level, as in a cell of either value.
.subckt decoder_wordline_load wl bl vss
xa0 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb0 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa1 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb1 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa2 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb2 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa3 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb3 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa4 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb4 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa5 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb5 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa6 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb6 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa7 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb7 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa8 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb8 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa9 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb9 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa10 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb10 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa11 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb11 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa12 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb12 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa13 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb13 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa14 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb14 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa15 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb15 bl wl bl vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
cw wl vss 10f
.ends decoder_wordline_load

* row address: row 10 at rest, row 5 from 0.5 ns, row 10 again from 5 ns
va0 ra0_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.0n {vdd} 5.1n 0)
va1 ra1_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 5.0n 0 5.1n {vdd})
va2 ra2_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.0n {vdd} 5.1n 0)
va3 ra3_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 5.0n 0 5.1n {vdd})
xba0 ra0_src 0 0 vdrv vdrv ra0 sky130_fd_sc_hd__buf_2
xba1 ra1_src 0 0 vdrv vdrv ra1 sky130_fd_sc_hd__buf_2
xba2 ra2_src 0 0 vdrv vdrv ra2 sky130_fd_sc_hd__buf_2
xba3 ra3_src 0 0 vdrv vdrv ra3 sky130_fd_sc_hd__buf_2

* read: wler opens the row, and wler and done_b fall together; done_b returns at the line's reset
vwler wler_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0)
vdone done_src 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0 4.0n 0 4.1n {vdd})
xbwler wler_src 0 0 vdrv vdrv wler_pin sky130_fd_sc_hd__buf_2
xbdone done_src 0 0 vdrv vdrv done_pin sky130_fd_sc_hd__buf_2

* write pulse on row 10
vwlw wlw_src 0 pwl(0 0 5.8n 0 5.9n {vdd} 6.8n {vdd} 6.9n 0)
xbwlw wlw_src 0 0 vdrv vdrv wlw sky130_fd_sc_hd__buf_2

* current probes on the enable inputs and on sae
vpwler wler_pin wler 0
vpdone done_pin done_b 0
vpsae sae_pin sae 0
vpwl5 wl5_pin wl5 0

xdec ra0 ra1 ra2 ra3 wler wlw done_b wl0 wl1 wl2 wl3 wl4 wl5_pin wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 sae_pin vdd 0 row_decoder

* wordlines
xwl0 wl0 vload 0 decoder_wordline_load
xwl1 wl1 vload 0 decoder_wordline_load
xwl2 wl2 vload 0 decoder_wordline_load
xwl3 wl3 vload 0 decoder_wordline_load
xwl4 wl4 vload 0 decoder_wordline_load
xwl5 wl5 vload 0 decoder_wordline_load
xwl6 wl6 vload 0 decoder_wordline_load
xwl7 wl7 vload 0 decoder_wordline_load
xwl8 wl8 vload 0 decoder_wordline_load
xwl9 wl9 vload 0 decoder_wordline_load
xwl10 wl10 vload 0 decoder_wordline_load
xwl11 wl11 vload 0 decoder_wordline_load
xwl12 wl12 vload 0 decoder_wordline_load
xwl13 wl13 vload 0 decoder_wordline_load
xwl14 wl14 vload 0 decoder_wordline_load
xwl15 wl15 vload 0 decoder_wordline_load

* sense enable: 16 sense amplifiers and output latches, 120 mV on every bitline pair
vblb blb 0 {vdd - 0.12}
xsa0 vload blb sae s0 sb0 vload 0 sense_amp
xsa1 vload blb sae s1 sb1 vload 0 sense_amp
xsa2 vload blb sae s2 sb2 vload 0 sense_amp
xsa3 vload blb sae s3 sb3 vload 0 sense_amp
xsa4 vload blb sae s4 sb4 vload 0 sense_amp
xsa5 vload blb sae s5 sb5 vload 0 sense_amp
xsa6 vload blb sae s6 sb6 vload 0 sense_amp
xsa7 vload blb sae s7 sb7 vload 0 sense_amp
xsa8 vload blb sae s8 sb8 vload 0 sense_amp
xsa9 vload blb sae s9 sb9 vload 0 sense_amp
xsa10 vload blb sae s10 sb10 vload 0 sense_amp
xsa11 vload blb sae s11 sb11 vload 0 sense_amp
xsa12 vload blb sae s12 sb12 vload 0 sense_amp
xsa13 vload blb sae s13 sb13 vload 0 sense_amp
xsa14 vload blb sae s14 sb14 vload 0 sense_amp
xsa15 vload blb sae s15 sb15 vload 0 sense_amp
xol0 s0 sb0 dout0 vload 0 output_latch
xol1 s1 sb1 dout1 vload 0 output_latch
xol2 s2 sb2 dout2 vload 0 output_latch
xol3 s3 sb3 dout3 vload 0 output_latch
xol4 s4 sb4 dout4 vload 0 output_latch
xol5 s5 sb5 dout5 vload 0 output_latch
xol6 s6 sb6 dout6 vload 0 output_latch
xol7 s7 sb7 dout7 vload 0 output_latch
xol8 s8 sb8 dout8 vload 0 output_latch
xol9 s9 sb9 dout9 vload 0 output_latch
xol10 s10 sb10 dout10 vload 0 output_latch
xol11 s11 sb11 dout11 vload 0 output_latch
xol12 s12 sb12 dout12 vload 0 output_latch
xol13 s13 sb13 dout13 vload 0 output_latch
xol14 s14 sb14 dout14 vload 0 output_latch
xol15 s15 sb15 dout15 vload 0 output_latch
cwsae sae 0 40f $ sae line across 16 columns, about 200 um of met1
cwout0 dout0 0 10f
cwout1 dout1 0 10f
cwout2 dout2 0 10f
cwout3 dout3 0 10f
cwout4 dout4 0 10f
cwout5 dout5 0 10f
cwout6 dout6 0 10f
cwout7 dout7 0 10f
cwout8 dout8 0 10f
cwout9 dout9 0 10f
cwout10 dout10 0 10f
cwout11 dout11 0 10f
cwout12 dout12 0 10f
cwout13 dout13 0 10f
cwout14 dout14 0 10f
cwout15 dout15 0 10f

.control
set num_threads=1
save v(ra0) v(xdec.xrow5.sel) v(wler) v(done_b) v(wlw) v(sae) i(vdec) i(vpwler) i(vpdone) i(vpsae) i(vpwl5) v(wl0) v(wl1) v(wl2) v(wl3)
+ v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(dout0)
tran 2p 8.2n

let vh = vhalf
let vdd1 = 2 * vhalf
let vlo = vdd1 * 0.1
let vhi = vdd1 * 0.9
let none = -1e9
let missing = 0

* read on row 5
let t_wler_rise = none
let t_wler_fall = none
let t_done_fall = none
let t_done_rise = none
let t_wl_rise = none
let t_wl_fall = none
let t_sae_rise = none
let t_sae_fall = none
let t_ra = none
let t_sel = none
let wl_rise_10_90 = none
let wl_fall_90_10 = none
let sae_rise_10_90 = none
meas tran t_ra when v(ra0)=$&vh rise=1 > /dev/null
meas tran t_sel when v(xdec.xrow5.sel)=$&vh rise=1 > /dev/null
meas tran t_wler_rise when v(wler)=$&vh rise=1 > /dev/null
meas tran t_wler_fall when v(wler)=$&vh fall=1 > /dev/null
meas tran t_done_fall when v(done_b)=$&vh fall=1 > /dev/null
meas tran t_done_rise when v(done_b)=$&vh rise=1 > /dev/null
meas tran t_wl_rise when v(wl5)=$&vh rise=1 > /dev/null
meas tran t_wl_fall when v(wl5)=$&vh fall=1 > /dev/null
meas tran t_sae_rise when v(sae)=$&vh rise=1 > /dev/null
meas tran t_sae_fall when v(sae)=$&vh fall=1 > /dev/null
meas tran wl_rise_10_90 trig v(wl5) val=$&vlo rise=1 targ v(wl5) val=$&vhi rise=1 > /dev/null
meas tran wl_fall_90_10 trig v(wl5) val=$&vhi fall=1 targ v(wl5) val=$&vlo fall=1 > /dev/null
meas tran sae_rise_10_90 trig v(sae) val=$&vlo rise=1 targ v(sae) val=$&vhi rise=1 > /dev/null

* write on row 10
let t_wlw_rise = none
let t_wlw_fall = none
let t_wlw_wl_rise = none
let t_wlw_wl_fall = none
meas tran t_wlw_rise when v(wlw)=$&vh rise=1 > /dev/null
meas tran t_wlw_fall when v(wlw)=$&vh fall=1 > /dev/null
meas tran t_wlw_wl_rise when v(wl10)=$&vh rise=1 > /dev/null
meas tran t_wlw_wl_fall when v(wl10)=$&vh fall=1 > /dev/null

* the selected row's peak and every other row's, read window then write window
compose selected values 5 10
compose window_start values 0 4.95e-9
compose window_stop values 4.95e-9 8.2e-9
let unselected_peak = 0
let selected_peak = vector(2)
let phase = 0
while phase < 2
  let t1 = window_start[phase]
  let t2 = window_stop[phase]
  let row = 0
  while row < 16
    let top = none
    meas tran top max v(wl$&row) from=$&t1 to=$&t2 > /dev/null
    if top eq none
      let missing = missing + 1
    end
    if row eq selected[phase]
      let selected_peak[phase] = top
    else
      if top gt unselected_peak
        let unselected_peak = top
      end
    end
    let row = row + 1
  end
  let phase = phase + 1
end

* energy from the address change to after sae falls
* The enable inputs and sae are charged through the probes, so each one's energy is the charge
* it takes from its driver times vdd.
let e_decoder = none
let q_wler = none
let q_done = none
let q_sae = none
let q_wl = none
let i_wler = (i(vpwler) + abs(i(vpwler))) / 2
let i_done = (i(vpdone) + abs(i(vpdone))) / 2
let i_sae = (i(vpsae) + abs(i(vpsae))) / 2
let i_wl = (i(vpwl5) + abs(i(vpwl5))) / 2
meas tran e_decoder integ i(vdec) from=0.3n to=4.95n > /dev/null
meas tran q_wler integ i_wler from=0.3n to=4.95n > /dev/null
meas tran q_done integ i_done from=0.3n to=4.95n > /dev/null
meas tran q_sae integ i_sae from=0.3n to=4.95n > /dev/null
meas tran q_wl integ i_wl from=0.3n to=4.95n > /dev/null

foreach name t_ra t_sel t_wler_rise t_wler_fall t_done_fall t_done_rise t_wl_rise t_wl_fall t_sae_rise t_sae_fall wl_rise_10_90 wl_fall_90_10 sae_rise_10_90 t_wlw_rise t_wlw_fall t_wlw_wl_rise t_wlw_wl_fall e_decoder q_wler q_done q_sae q_wl
  if $name eq none
    let missing = missing + 1
    echo measure failed: $name
  end
end

* figures
* Each path is timed from its own input pin. The buf_2 on wler drives about 43 fF and the one on
* done_b about 3 fF, so here wler crosses half supply 50 to 95 ps after done_b. In the macro the
* two arrive together, so wl_fall_minus_sae_ps (t_fall - t_sae) is the figure to hold to 50 ps and
* bench_wl_fall_minus_sae_ps includes this bench's input skew.
let ps = 1e12
let pj = 1e12 * vdd1
let out_address_to_select_ps = (t_sel - t_ra) * ps
let out_t_rise_ps = (t_wl_rise - t_wler_rise) * ps
let out_t_fall_ps = (t_wl_fall - t_wler_fall) * ps
let out_t_sae_ps = (t_sae_rise - t_done_fall) * ps
let out_wl_fall_minus_sae_ps = out_t_fall_ps - out_t_sae_ps
let out_bench_wl_fall_minus_sae_ps = (t_wl_fall - t_sae_rise) * ps
let out_input_skew_ps = (t_wler_fall - t_done_fall) * ps
let out_sae_reset_ps = (t_sae_fall - t_done_rise) * ps
let out_wl_rise_10_90_ps = wl_rise_10_90 * ps
let out_wl_fall_90_10_ps = wl_fall_90_10 * ps
let out_sae_rise_10_90_ps = sae_rise_10_90 * ps
let out_wlw_to_wl_rise_ps = (t_wlw_wl_rise - t_wlw_rise) * ps
let out_wlw_to_wl_fall_ps = (t_wlw_wl_fall - t_wlw_fall) * ps
let out_unselected_peak_pct = 100 * unselected_peak / vdd1
let out_read_peak_pct = 100 * selected_peak[0] / vdd1
let out_write_peak_pct = 100 * selected_peak[1] / vdd1
let out_e_decoder_pj = -e_decoder * pj
let out_e_inputs_pj = (q_wler + q_done) * pj
let out_e_sae_line_pj = q_sae * pj
let out_e_read_pj = out_e_decoder_pj + out_e_inputs_pj - out_e_sae_line_pj
let out_sae_load_ff = 1e15 * q_sae / vdd1
let out_wordline_load_ff = 1e15 * q_wl / vdd1
let out_wler_load_ff = 1e15 * q_wler / vdd1
let out_done_b_load_ff = 1e15 * q_done / vdd1

* targets: wordline against sae, runts and glitches
let target_misses = 0
if abs(out_wl_fall_minus_sae_ps) gt 50
  let target_misses = target_misses + 1
end
if out_unselected_peak_pct gt 10
  let target_misses = target_misses + 1
end
if out_read_peak_pct lt 90
  let target_misses = target_misses + 1
end
if out_write_peak_pct lt 90
  let target_misses = target_misses + 1
end

echo missing_measures = $&missing
echo target_misses = $&target_misses
foreach name address_to_select_ps t_rise_ps t_fall_ps t_sae_ps wl_fall_minus_sae_ps bench_wl_fall_minus_sae_ps input_skew_ps sae_reset_ps wl_rise_10_90_ps wl_fall_90_10_ps sae_rise_10_90_ps wlw_to_wl_rise_ps wlw_to_wl_fall_ps unselected_peak_pct read_peak_pct write_peak_pct e_decoder_pj e_inputs_pj e_sae_line_pj e_read_pj sae_load_ff wordline_load_ff wler_load_ff done_b_load_ff
  let value = out_$name
  echo $name = $&value
end
.endc
