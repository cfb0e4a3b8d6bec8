control and row decoder, write, read, idle, read, timed-out read, read, register setup and hold

* supplies: blocks on vdd, input drivers on vdrv
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, 100 MHz, rising at 5 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* access inputs, launched on the falling edge
vcen cen_src 0 pwl(0 {vdd} 20.000n {vdd} 20.100n 0 30.000n 0 30.100n {vdd} 60.000n {vdd} 60.100n 0)
xbcen cen_src 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0)
xbwe we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
va0 addr0_src 0 pwl(0 {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0)
xba0 addr0_src 0 0 vdrv vdrv addr0 sky130_fd_sc_hd__buf_2
va1 addr1_src 0 pwl(0 0 30.000n 0 30.100n {vdd} 50.000n {vdd} 50.100n 0)
xba1 addr1_src 0 0 vdrv vdrv addr1 sky130_fd_sc_hd__buf_2
va2 addr2_src 0 pwl(0 {vdd} 20.000n {vdd} 20.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0)
xba2 addr2_src 0 0 vdrv vdrv addr2 sky130_fd_sc_hd__buf_2
va3 addr3_src 0 pwl(0 0 20.000n 0 20.100n {vdd} 40.000n {vdd} 40.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0)
xba3 addr3_src 0 0 vdrv vdrv addr3 sky130_fd_sc_hd__buf_2

* data inputs: cycle 7 moves bit i up to its setup offset, cycle 8 moves it down at its hold offset
vd0 din0_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.100n 0 65.200n {vdd} 74.650n {vdd} 74.750n 0)
xbd0 din0_src 0 0 vdrv vdrv din0 sky130_fd_sc_hd__buf_2
vd1 din1_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.050n 0 65.150n {vdd} 74.700n {vdd} 74.800n 0)
xbd1 din1_src 0 0 vdrv vdrv din1 sky130_fd_sc_hd__buf_2
vd2 din2_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.000n 0 65.100n {vdd} 74.750n {vdd} 74.850n 0)
xbd2 din2_src 0 0 vdrv vdrv din2 sky130_fd_sc_hd__buf_2
vd3 din3_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.950n 0 65.050n {vdd} 74.800n {vdd} 74.900n 0)
xbd3 din3_src 0 0 vdrv vdrv din3 sky130_fd_sc_hd__buf_2
vd4 din4_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.900n 0 65.000n {vdd} 74.850n {vdd} 74.950n 0)
xbd4 din4_src 0 0 vdrv vdrv din4 sky130_fd_sc_hd__buf_2
vd5 din5_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.850n 0 64.950n {vdd} 74.900n {vdd} 75.000n 0)
xbd5 din5_src 0 0 vdrv vdrv din5 sky130_fd_sc_hd__buf_2
vd6 din6_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.800n 0 64.900n {vdd} 74.950n {vdd} 75.050n 0)
xbd6 din6_src 0 0 vdrv vdrv din6 sky130_fd_sc_hd__buf_2
vd7 din7_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.750n 0 64.850n {vdd} 75.000n {vdd} 75.100n 0)
xbd7 din7_src 0 0 vdrv vdrv din7 sky130_fd_sc_hd__buf_2
vd8 din8_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.700n 0 64.800n {vdd} 75.050n {vdd} 75.150n 0)
xbd8 din8_src 0 0 vdrv vdrv din8 sky130_fd_sc_hd__buf_2
vd9 din9_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.650n 0 64.750n {vdd} 75.100n {vdd} 75.200n 0)
xbd9 din9_src 0 0 vdrv vdrv din9 sky130_fd_sc_hd__buf_2
vd10 din10_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.600n 0 64.700n {vdd} 75.150n {vdd} 75.250n 0)
xbd10 din10_src 0 0 vdrv vdrv din10 sky130_fd_sc_hd__buf_2
vd11 din11_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.550n 0 64.650n {vdd} 75.200n {vdd} 75.300n 0)
xbd11 din11_src 0 0 vdrv vdrv din11 sky130_fd_sc_hd__buf_2
vd12 din12_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.500n 0 64.600n {vdd} 75.250n {vdd} 75.350n 0)
xbd12 din12_src 0 0 vdrv vdrv din12 sky130_fd_sc_hd__buf_2
vd13 din13_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.450n 0 64.550n {vdd} 75.300n {vdd} 75.400n 0)
xbd13 din13_src 0 0 vdrv vdrv din13 sky130_fd_sc_hd__buf_2
vd14 din14_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.400n 0 64.500n {vdd} 75.350n {vdd} 75.450n 0)
xbd14 din14_src 0 0 vdrv vdrv din14 sky130_fd_sc_hd__buf_2
vd15 din15_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.350n 0 64.450n {vdd} 75.400n {vdd} 75.500n 0)
xbd15 din15_src 0 0 vdrv vdrv din15 sky130_fd_sc_hd__buf_2

* delay-line stand-in: wler opens the wordline, sae follows and ends with start
vwler wler_src 0 pwl(0 0 15.60n 0 15.70n {vdd} 16.15n {vdd} 16.25n 0 35.60n 0 35.70n {vdd} 36.15n {vdd} 36.25n 0 55.60n 0 55.70n {vdd} 56.15n {vdd} 56.25n 0)
xbwler wler_src 0 0 vdrv vdrv wler sky130_fd_sc_hd__buf_4
vsae sae_src 0 pwl(0 0 16.15n 0 16.25n {vdd} 19.00n {vdd} 19.10n 0 36.15n 0 36.25n {vdd} 39.00n {vdd} 39.10n 0 56.15n 0 56.25n {vdd} 59.00n {vdd} 59.10n 0)
xbsae sae_src start 0 0 vdrv vdrv sae sky130_fd_sc_hd__and2_4
cw_sae sae 0 150f $ 16 sense amp enables of 8 fF and 40 um of met1

* blocks
xctl clk cen we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 sae ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12
+ wd13 wd14 wd15 pre_b wen start wlw vdd 0 control
xdec ra0 ra1 ra2 ra3 wler wlw wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* loads
cw_wl0 wl0 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl1 wl1 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl2 wl2 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl3 wl3 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl4 wl4 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl5 wl5 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl6 wl6 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl7 wl7 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl8 wl8 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl9 wl9 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl10 wl10 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl11 wl11 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl12 wl12 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl13 wl13 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl14 wl14 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_wl15 wl15 0 290f $ 32 access gates of 0.45/1.8 and 35 um of wordline
cw_pre_b pre_b 0 105f $ 16 columns of 3 precharge PMOS gates and 50 um of met1
cw_wen wen 0 56f $ 16 columns of 2 write-driver NMOS gates and 50 um of met1
cw_wd0 wd0 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd1 wd1 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd2 wd2 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd3 wd3 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd4 wd4 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd5 wd5 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd6 wd6 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd7 wd7 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd8 wd8 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd9 wd9 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd10 wd10 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd11 wd11 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd12 wd12 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd13 wd13 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd14 wd14 0 6f $ 2 write-driver gates and 20 um of met1
cw_wd15 wd15 0 6f $ 2 write-driver gates and 20 um of met1
cw_start start 0 10f $ delay-line start input and 20 um of met1

.control
set num_threads=1
save v(vdd) v(clk) v(start) v(pre_b) v(wen) v(wlw) v(wler) v(sae) i(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
tran 5p 78n

let vdd1 = v(vdd)[0]
let vh = vdd1 / 2
let vlo = vdd1 * 0.1
let vhi = vdd1 * 0.9
let none = -1e9
let missing = 0

* wordlines: expected row per cycle, 99 for none
compose rows values 5 5 99 10 99 12 99 99
let wl_errors = 0
let cycle = 0
while cycle < 8
  let t1 = 5e-9 + cycle * 10e-9
  let t2 = t1 + 9.5e-9
  let row = 0
  while row < 16
    let top = none
    meas tran top max v(wl$&row) from=$&t1 to=$&t2 > /dev/null
    if top eq none
      let missing = missing + 1
    end
    let open = top gt vh
    let wanted = rows[cycle] eq row
    if open ne wanted
      let wl_errors = wl_errors + 1
      echo wrong wordline state: cycle $&cycle row $&row
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* registered data one ns after each of the first six edges
compose data values 42435 23100 65535 0 3855 61680
let wd_errors = 0
let cycle = 0
while cycle < 6
  let t1 = 6e-9 + cycle * 10e-9
  let word = data[cycle]
  let bit = 0
  while bit < 16
    let level = none
    meas tran level find v(wd$&bit) at=$&t1 > /dev/null
    if level eq none
      let missing = missing + 1
    end
    let half = floor(word / 2)
    let wanted = word - 2 * half
    let word = half
    let got = level gt vh
    if got ne wanted
      let wd_errors = wd_errors + 1
      echo wrong registered data: cycle $&cycle bit $&bit
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end
let errors = wl_errors + wd_errors

* read sequence, cycle 2
let clk_to_start_ps = none
let clk_to_pre_b_ps = none
let wler_to_wl_rise_ps = none
let wler_to_wl_fall_ps = none
let wl_rise_ps = none
let wl_fall_ps = none
let sae_to_pre_b_fall_ps = none
let sae_to_start_fall_ps = none
meas tran clk_to_start_ps trig v(clk) val=$&vh rise=2 targ v(start) val=$&vh rise=1 > /dev/null
meas tran clk_to_pre_b_ps trig v(clk) val=$&vh rise=2 targ v(pre_b) val=$&vh rise=2 > /dev/null
meas tran wler_to_wl_rise_ps trig v(wler) val=$&vh rise=1 targ v(wl5) val=$&vh rise=2 > /dev/null
meas tran wler_to_wl_fall_ps trig v(wler) val=$&vh fall=1 targ v(wl5) val=$&vh fall=2 > /dev/null
meas tran wl_rise_ps trig v(wl5) val=$&vlo rise=2 targ v(wl5) val=$&vhi rise=2 > /dev/null
meas tran wl_fall_ps trig v(wl5) val=$&vhi fall=2 targ v(wl5) val=$&vlo fall=2 > /dev/null
meas tran sae_to_pre_b_fall_ps trig v(sae) val=$&vh rise=1 targ v(pre_b) val=$&vh fall=2 > /dev/null
meas tran sae_to_start_fall_ps trig v(sae) val=$&vh rise=1 targ v(start) val=$&vh fall=1 > /dev/null

* write sequence, cycle 1
let clk_to_pre_b_write_ps = none
let clk_to_wl_write_ps = none
let wlw_width_ps = none
let wl_write_width_ps = none
let wlw_fall = none
let wen_fall = none
let pre_b_fall = none
meas tran clk_to_pre_b_write_ps trig v(clk) val=$&vh rise=1 targ v(pre_b) val=$&vh rise=1 > /dev/null
meas tran clk_to_wl_write_ps trig v(clk) val=$&vh rise=1 targ v(wl5) val=$&vh rise=1 > /dev/null
meas tran wlw_width_ps trig v(wlw) val=$&vh rise=1 targ v(wlw) val=$&vh fall=1 > /dev/null
meas tran wl_write_width_ps trig v(wl5) val=$&vh rise=1 targ v(wl5) val=$&vh fall=1 > /dev/null
meas tran wlw_fall when v(wlw)=$&vh fall=1 > /dev/null
meas tran wen_fall when v(wen)=$&vh fall=1 > /dev/null
meas tran pre_b_fall when v(pre_b)=$&vh fall=1 > /dev/null

* timed-out read, cycle 5
let timeout_ps = none
let timeout_pre_b_ps = none
meas tran timeout_ps trig v(clk) val=$&vh rise=5 targ v(start) val=$&vh fall=3 > /dev/null
meas tran timeout_pre_b_ps trig v(clk) val=$&vh rise=5 targ v(pre_b) val=$&vh fall=4 > /dev/null

* supply energy per cycle, from just before one edge to just before the next
let e_write_pj = none
let e_read_pj = none
let e_idle_pj = none
let e_read_other_pj = none
meas tran e_write_pj integ i(vdd) from=4.8n to=14.8n > /dev/null
meas tran e_read_pj integ i(vdd) from=14.8n to=24.8n > /dev/null
meas tran e_idle_pj integ i(vdd) from=24.8n to=34.8n > /dev/null
meas tran e_read_other_pj integ i(vdd) from=34.8n to=44.8n > /dev/null

* register setup (edge 7) and hold (edge 8), one data bit per offset
let clk7 = none
let clk8 = none
meas tran clk7 when v(clk)=$&vh rise=7 > /dev/null
meas tran clk8 when v(clk)=$&vh rise=8 > /dev/null
let setup_ps = none
let setup_fail_ps = none
let hold_ps = none
let hold_fail_ps = none
let sweep_errors = 0
let bit = 0
while bit < 16
  let edge = none
  let level = none
  let t1 = clk7 - 1.5e-9
  meas tran edge when v(din$&bit)=$&vh rise=1 from=$&t1 > /dev/null
  let t2 = clk7 + 2e-9
  meas tran level find v(wd$&bit) at=$&t2 > /dev/null
  if edge eq none
    let missing = missing + 1
  end
  if level eq none
    let missing = missing + 1
  end
  let offset = clk7 - edge
  if level gt vh
    if setup_ps eq none
      let setup_ps = offset
    end
  else
    if setup_ps ne none
      let sweep_errors = sweep_errors + 1
    end
    let setup_fail_ps = offset
  end
  let edge = none
  let level = none
  let t1 = clk8 - 1.5e-9
  meas tran edge when v(din$&bit)=$&vh fall=1 from=$&t1 > /dev/null
  let t2 = clk8 + 2e-9
  meas tran level find v(wd$&bit) at=$&t2 > /dev/null
  if edge eq none
    let missing = missing + 1
  end
  if level eq none
    let missing = missing + 1
  end
  let offset = edge - clk8
  if level gt vh
    if hold_ps eq none
      let hold_ps = offset
    end
  else
    if hold_ps ne none
      let sweep_errors = sweep_errors + 1
    end
    let hold_fail_ps = offset
  end
  let bit = bit + 1
end

* figures
let ps = 1e12
let pj = -1e12 * vdd1
let out_clk_to_start_ps = clk_to_start_ps * ps
let out_clk_to_pre_b_ps = clk_to_pre_b_ps * ps
let out_wler_to_wl_rise_ps = wler_to_wl_rise_ps * ps
let out_wler_to_wl_fall_ps = wler_to_wl_fall_ps * ps
let out_wl_rise_ps = wl_rise_ps * ps
let out_wl_fall_ps = wl_fall_ps * ps
let out_sae_to_pre_b_fall_ps = sae_to_pre_b_fall_ps * ps
let out_sae_to_start_fall_ps = sae_to_start_fall_ps * ps
let out_start_after_pre_b_ps = (sae_to_start_fall_ps - sae_to_pre_b_fall_ps) * ps
let out_clk_to_pre_b_write_ps = clk_to_pre_b_write_ps * ps
let out_clk_to_wl_write_ps = clk_to_wl_write_ps * ps
let out_wlw_width_ps = wlw_width_ps * ps
let out_wl_write_width_ps = wl_write_width_ps * ps
let out_wen_after_wlw_ps = (wen_fall - wlw_fall) * ps
let out_pre_b_after_wen_ps = (pre_b_fall - wen_fall) * ps
let out_timeout_ps = timeout_ps * ps
let out_timeout_pre_b_ps = timeout_pre_b_ps * ps
let out_e_write_pj = e_write_pj * pj
let out_e_read_pj = e_read_pj * pj
let out_e_idle_pj = e_idle_pj * pj
let out_e_read_other_pj = e_read_other_pj * pj
let out_setup_ps = setup_ps * ps
let out_setup_fail_ps = setup_fail_ps * ps
let out_hold_ps = hold_ps * ps
let out_hold_fail_ps = hold_fail_ps * ps

foreach name clk_to_start_ps clk_to_pre_b_ps wler_to_wl_rise_ps wler_to_wl_fall_ps wl_rise_ps wl_fall_ps sae_to_pre_b_fall_ps sae_to_start_fall_ps clk_to_pre_b_write_ps clk_to_wl_write_ps wlw_width_ps wl_write_width_ps wlw_fall wen_fall pre_b_fall timeout_ps timeout_pre_b_ps e_write_pj e_read_pj e_idle_pj e_read_other_pj clk7 clk8 setup_ps setup_fail_ps hold_ps hold_fail_ps
  if $name eq none
    let missing = missing + 1
    echo measure failed: $name
  end
end

echo errors = $&errors
echo wordline_errors = $&wl_errors
echo data_errors = $&wd_errors
echo sweep_errors = $&sweep_errors
echo missing_measures = $&missing
foreach name clk_to_start_ps clk_to_pre_b_ps clk_to_pre_b_write_ps wler_to_wl_rise_ps wler_to_wl_fall_ps wl_rise_ps wl_fall_ps clk_to_wl_write_ps wlw_width_ps wl_write_width_ps wen_after_wlw_ps pre_b_after_wen_ps sae_to_pre_b_fall_ps sae_to_start_fall_ps start_after_pre_b_ps timeout_ps timeout_pre_b_ps setup_ps setup_fail_ps hold_ps hold_fail_ps e_write_pj e_read_pj e_idle_pj e_read_other_pj
  let value = out_$name
  echo $name = $&value
end
.endc

.end
