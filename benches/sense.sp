* sense amplifier and output latch on one column slice: need, zero input, SAE to dout, energy
.csparam vhalf={vdd/2}
.csparam vfull={vdd}

* Each transient holds two reads, 4 ns apart. Read A reads the opposite value with a wide
* window, so read B always toggles dout and starts from the other decision. pol picks the
* value read B reads (1 from row 0, 0 from row 1), w is read B's window from the wordline
* input to the SAE input, and zero=1 leaves read B's wordline closed.
.param pol=1 w=150p zero=0
.param ta=0.5n wa=250p tb=4.5n edge=50p width=1.5n
.csparam tb={tb}
.csparam ta={ta}
.param a0a={vdd*(1-pol)} a1a={vdd*pol}
.param a0b={vdd*pol*(1-zero)} a1b={vdd*(1-pol)*(1-zero)}
.param wb={max(w, edge+1p)}

* supplies: cells and bitline periphery, sense amplifier and output latch, SAE driver,
* precharge driver, everything else
vdd vdd 0 {vdd}
vss vss 0 0
vcol vddcol 0 {vdd}
vsense vddsense 0 {vdd}
vsaedrv vddsae 0 {vdd}
vpredrv vddpre 0 {vdd}

* stimulus
* The wordline closes as SAE fires, as in the macro.
vwl0 wl0_in 0 pwl(0 0 {ta} 0 {ta+edge} {a0a} {ta+wa} {a0a} {ta+wa+edge} 0
+ {tb} 0 {tb+edge} {a0b} {tb+wb} {a0b} {tb+wb+edge} 0)
vwl1 wl1_in 0 pwl(0 0 {ta} 0 {ta+edge} {a1a} {ta+wa} {a1a} {ta+wa+edge} 0
+ {tb} 0 {tb+edge} {a1b} {tb+wb} {a1b} {tb+wb+edge} 0)
vsae sae_in 0 pwl(0 0 {ta+wa} 0 {ta+wa+edge} {vdd} {ta+wa+width} {vdd} {ta+wa+width+edge} 0
+ {tb+w} 0 {tb+w+edge} {vdd} {tb+w+width} {vdd} {tb+w+width+edge} 0)
vpre pre_in 0 pwl(0 0 {ta-0.2n} 0 {ta-0.2n+edge} {vdd} {ta+wa+width} {vdd} {ta+wa+width+edge} 0
+ {tb-0.2n} 0 {tb-0.2n+edge} {vdd} {tb+w+width} {vdd} {tb+w+width+edge} 0)

* drivers
xbwl0 wl0_in vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_16
xbwl1 wl1_in vss vss vdd vdd wl1 sky130_fd_sc_hd__buf_16
xbsae sae_in vss vss vddsae vddsae sae sky130_fd_sc_hd__buf_8
xbpre pre_in vss vss vddpre vddpre pre_b sky130_fd_sc_hd__buf_2

* wordline load of the other 15 columns, 5.6 fF of access gates each
cl_wl0 wl0 vss 84f
cl_wl1 wl1 vss 84f

* SAE load of the other 15 columns, 3.2 fF of gates each (sae_load_ff at tt), and 50 um of wire
cl_sae sae vss 57f

* charge into this column's SAE pin
vsae_probe sae sae_col 0

* column slice, as cells/column.spice but with the sense amplifier and output latch on their
* own supply for the energy split; rows 0 and 1 open, no write
xc0 bl blb wl0 vddcol vss bitcell
xc1 bl blb wl1 vddcol vss bitcell
xc2 bl blb vss vddcol vss bitcell
xc3 bl blb vss vddcol vss bitcell
xc4 bl blb vss vddcol vss bitcell
xc5 bl blb vss vddcol vss bitcell
xc6 bl blb vss vddcol vss bitcell
xc7 bl blb vss vddcol vss bitcell
xc8 bl blb vss vddcol vss bitcell
xc9 bl blb vss vddcol vss bitcell
xc10 bl blb vss vddcol vss bitcell
xc11 bl blb vss vddcol vss bitcell
xc12 bl blb vss vddcol vss bitcell
xc13 bl blb vss vddcol vss bitcell
xc14 bl blb vss vddcol vss bitcell
xc15 bl blb vss vddcol vss bitcell
cw_bl bl vss 15.3f
cw_blb blb vss 15.3f
xpre bl blb pre_b vddcol precharge
xwd bl blb vss vss vddcol vss write_driver
xsa bl blb sae_col s sb vddsense vss sense_amp
xol s sb dout vddsense vss output_latch

* dout load
xload dout vss vss vdd vdd dout_next sky130_fd_sc_hd__inv_1
cw_dout dout vss 10f

* row 0 holds 1, row 1 holds 0, the rest the complement of the row on their bitline
* dout starts at the value that read B reads, so read A toggles it too.
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(bl)={vdd} v(blb)={vdd} v(xol.m)={vdd*pol} v(xol.mb)={vdd*(1-pol)}

.control
set num_threads=1
save v(sae) v(dout) v(bl) v(blb) v(s) v(sb) v(xsa.sense) v(xsa.senseb)
save i(vcol) i(vsense) i(vsaedrv) i(vpredrv) i(vsae_probe)
let failed = 0

* need of each polarity, bisected on read B's window until the differentials at SAE
* of the failing and the passing read are within 2 mV
* A polarity that still reads right at the shortest window reports the differential there,
* which can be zero or negative: that is the zero-input decision showing through.
let polarity = 1
while polarity >= 0
  alterparam pol = $&polarity
  let low = 20
  let high = 220
  let dv_low = -1000
  let dv_high = 1000
  let first = 1
  while dv_high - dv_low gt 2
    if first = 1
      let window = high
    else
      let window = floor((low + high) / 2)
    end
    let seconds = window * 1e-12
    alterparam w = $&seconds
    reset
    tran 2p 7n 0 20p
    let t_sae = -1
    meas tran t_sae when v(sae)=$&vhalf rise=2
    meas tran bl_at find v(bl) at=t_sae
    meas tran blb_at find v(blb) at=t_sae
    let stop_time = tb + seconds + 1.45e-9
    meas tran dout_end find v(dout) at=$&stop_time
    let dv = 1000 * (bl_at - blb_at) * (2 * polarity - 1)
    let bit = dout_end gt vhalf
    if t_sae lt 0
      let failed = failed + 1
    end
    if bit = polarity
      let high = window
      let dv_high = dv
    else
      let low = window
      let dv_low = dv
      if first = 1
        let failed = failed + 1
        let dv_low = dv_high
      end
    end
    if high - low <= 1
      let dv_low = dv_high
    end
    echo "pol $&polarity window $&window dv $&dv bit $&bit"
    let first = 0
    destroy all
  end
  if polarity = 1
    let need_one = dv_high
    let fail_one = dv_low
  else
    let need_zero = dv_high
    let fail_zero = dv_low
  end
  let polarity = polarity - 1
end

* zero input: read A reads 1, read B opens no wordline
alterparam pol = 0
alterparam zero = 1
alterparam w = 150e-12
reset
tran 2p 7n 0 20p
let t_sae = -1
let t_settled = -1
let t_dout = -1
meas tran t_sae when v(sae)=$&vhalf rise=2
meas tran bl_zero find v(bl) at=t_sae
meas tran blb_zero find v(blb) at=t_sae
let tenth = 0.1 * vfull
meas tran t_settled when v(s)=$&tenth fall=1 from=$&tb
meas tran t_dout when v(dout)=$&vhalf fall=1 from=$&tb
let stop_time = tb + 150e-12 + 1.45e-9
meas tran dout_end find v(dout) at=$&stop_time
let zero_input_bit = dout_end gt vhalf
let zero_input_ps = 1e12 * (t_settled - t_sae)
let zero_input_dout_ps = 1e12 * (t_dout - t_sae)
if t_settled lt 0 | t_dout lt 0 | zero_input_bit = 1
  let failed = failed + 1
end
let zero_input_dv_mv = 1000 * (bl_zero - blb_zero)
echo "zero_input_bit = $&zero_input_bit"
echo "zero_input_dv_mv = $&zero_input_dv_mv"
echo "zero_input_ps = $&zero_input_ps"
echo "zero_input_dout_ps = $&zero_input_dout_ps"

* a trimmed read: read A reads 0 with a 250 ps window, read B reads 1 with 150 ps
alterparam zero = 0
alterparam pol = 1
alterparam w = 150e-12
reset
tran 2p 7n 0 20p
let t_sae_a = -1
let t_sae_b = -1
let t_dout_a = -1
let t_dout_b = -1
meas tran t_sae_a when v(sae)=$&vhalf rise=1
meas tran t_sae_b when v(sae)=$&vhalf rise=2
meas tran t_dout_a when v(dout)=$&vhalf fall=1
meas tran t_dout_b when v(dout)=$&vhalf rise=1
meas tran bl_at find v(bl) at=t_sae_b
meas tran blb_at find v(blb) at=t_sae_b
meas tran bl_low min v(bl) from=t_sae_a to=4.4e-9
meas tran bl_at_a find v(bl) at=t_sae_a
meas tran blb_at_a find v(blb) at=t_sae_a
meas tran sense_at_a find v(xsa.sense) at=t_sae_a
meas tran senseb_at_a find v(xsa.senseb) at=t_sae_a
meas tran sense_at_b find v(xsa.sense) at=t_sae_b
meas tran senseb_at_b find v(xsa.senseb) at=t_sae_b
let t_early = t_sae_b - 60e-12
let t_late = t_sae_b - 10e-12
meas tran blb_early find v(blb) at=$&t_early
meas tran blb_late find v(blb) at=$&t_late
let sae_to_dout_zero_ps = 1e12 * (t_dout_a - t_sae_a)
let sae_to_dout_one_ps = 1e12 * (t_dout_b - t_sae_b)
let sae_to_dout_ps = max(sae_to_dout_zero_ps, sae_to_dout_one_ps)
let trimmed_dv_mv = 1000 * (bl_at - blb_at)
let lag_zero_mv = 1000 * ((blb_at_a - bl_at_a) - (senseb_at_a - sense_at_a))
let lag_one_mv = 1000 * ((bl_at - blb_at) - (sense_at_b - senseb_at_b))
let lag_mv = max(lag_zero_mv, lag_one_mv)
let bitline_swing_mv = 1000 * (vfull - bl_low)
let bitline_slope_mv_per_ps = (blb_early - blb_late) / 50e-12 * 1e-9
if t_dout_a lt 0 | t_dout_b lt 0
  let failed = failed + 1
end

* energy of each read's cycle, precharge restore included
let start_a = ta - 0.3e-9
let end_a = ta + 250e-12 + 2.2e-9
let start_b = tb - 0.3e-9
let end_b = tb + 150e-12 + 2.2e-9
meas tran q_column_a integ i(vcol) from=$&start_a to=$&end_a
meas tran q_column_b integ i(vcol) from=$&start_b to=$&end_b
meas tran q_sense_a integ i(vsense) from=$&start_a to=$&end_a
meas tran q_sense_b integ i(vsense) from=$&start_b to=$&end_b
meas tran q_sae_b integ i(vsaedrv) from=$&start_b to=$&end_b
meas tran q_pre_b integ i(vpredrv) from=$&start_b to=$&end_b
let sae_rise_end = t_sae_b + 0.3e-9
meas tran q_sae_pin integ i(vsae_probe) from=$&start_b to=$&sae_rise_end
let energy_bitline_fj = -1e15 * vfull * (q_column_a + q_column_b) / 2
let energy_sense_zero_fj = -1e15 * vfull * q_sense_a
let energy_sense_one_fj = -1e15 * vfull * q_sense_b
let energy_sense_fj = (energy_sense_zero_fj + energy_sense_one_fj) / 2
let energy_sae_line_fj = -1e15 * vfull * q_sae_b
let energy_precharge_line_fj = -1e15 * vfull * q_pre_b
let energy_periphery_16_fj = 16 * (energy_bitline_fj + energy_sense_fj + energy_precharge_line_fj) + energy_sae_line_fj
let sae_load_ff = 1e15 * q_sae_pin / vfull

echo "lag_mv = $&lag_mv"
echo "lag_zero_mv = $&lag_zero_mv"
echo "lag_one_mv = $&lag_one_mv"
echo "need_one_mv = $&need_one"
echo "need_one_fail_mv = $&fail_one"
echo "need_zero_mv = $&need_zero"
echo "need_zero_fail_mv = $&fail_zero"
echo "sae_to_dout_ps = $&sae_to_dout_ps"
echo "sae_to_dout_zero_ps = $&sae_to_dout_zero_ps"
echo "sae_to_dout_one_ps = $&sae_to_dout_one_ps"
echo "trimmed_dv_mv = $&trimmed_dv_mv"
echo "bitline_swing_mv = $&bitline_swing_mv"
echo "bitline_slope_mv_per_ps = $&bitline_slope_mv_per_ps"
echo "sae_load_ff = $&sae_load_ff"
echo "energy_bitline_fj = $&energy_bitline_fj"
echo "energy_sense_zero_fj = $&energy_sense_zero_fj"
echo "energy_sense_one_fj = $&energy_sense_one_fj"
echo "energy_sense_fj = $&energy_sense_fj"
echo "energy_sae_line_fj = $&energy_sae_line_fj"
echo "energy_precharge_line_fj = $&energy_precharge_line_fj"
echo "energy_periphery_16_fj = $&energy_periphery_16_fj"
echo "failed = $&failed"
.endc

.end
