* column bench: write 1, read, write 0, read on row 5 at 100 MHz

.include $ROOT/cells/column.spice

vdd vdd 0 {vdd}
vss vss 0 0

* separate column supply for the read energy
vcol vddcol 0 {vdd}

* stimulus, 100 ps edges
* tskew puts sae about 300 ps after the wordline at the cells, past the two drivers' delays.
* The rising wordline first lifts the discharging bitline (channel charge of the long access
* device), so at 1.62 V and 85 C the differential is still negative 100 ps after the wordline
* and near zero at 150 ps. The untrimmed bench senses late enough to read at every corner.
.param tskew=0.32n
.param tr1=10.6n tr0=30.6n
vpre pre_in 0 pwl(0 0 0.25n 0 0.35n {vdd} 1.8n {vdd} 1.9n 0
+ 10.25n 0 10.35n {vdd} {tr1+tskew+0.5n} {vdd} {tr1+tskew+0.6n} 0
+ 20.25n 0 20.35n {vdd} 21.8n {vdd} 21.9n 0
+ 30.25n 0 30.35n {vdd} {tr0+tskew+0.5n} {vdd} {tr0+tskew+0.6n} 0)
vwen wen_in 0 pwl(0 0 0.25n 0 0.35n {vdd} 1.6n {vdd} 1.7n 0
+ 20.25n 0 20.35n {vdd} 21.6n {vdd} 21.7n 0)
vdin din_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 20.1n {vdd} 20.2n 0)
vwl wl_in 0 pwl(0 0 0.4n 0 0.5n {vdd} 1.4n {vdd} 1.5n 0
+ {tr1} 0 {tr1+0.1n} {vdd} {tr1+tskew+0.1n} {vdd} {tr1+tskew+0.2n} 0
+ 20.4n 0 20.5n {vdd} 21.4n {vdd} 21.5n 0
+ {tr0} 0 {tr0+0.1n} {vdd} {tr0+tskew+0.1n} {vdd} {tr0+tskew+0.2n} 0)
vsae sae_in 0 pwl(0 0 {tr1+tskew} 0 {tr1+tskew+0.1n} {vdd} {tr1+tskew+0.8n} {vdd} {tr1+tskew+0.9n} 0
+ {tr0+tskew} 0 {tr0+tskew+0.1n} {vdd} {tr0+tskew+0.8n} {vdd} {tr0+tskew+0.9n} 0)

* drivers
xbpre pre_in vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbwen wen_in vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xbdin din_in vss vss vdd vdd din sky130_fd_sc_hd__buf_2
xbwl wl_in vss vss vdd vdd wl sky130_fd_sc_hd__buf_16
xbsae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* wordline load of the other 15 columns, 5.6 fF of access gates each (measured on one column at tt)
cl_wl_columns wl vss 84f

* column under test, row 5 selected
xcol vss vss vss vss vss wl vss vss vss vss vss vss vss vss vss vss
+ pre_b wen din sae dout vddcol vss column

* dout load
xload dout vss vss vdd vdd dout_next sky130_fd_sc_hd__inv_1
cw_dout dout vss 10f

* cells preset to a checkerboard, row 5 to 0 and dout to 0
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.xol.m)=0 v(xcol.xol.mb)={vdd} v(xcol.bl)={vdd} v(xcol.blb)={vdd}

.tran 5p 40n uic

* write times, wordline rise to the cell nodes crossing
.meas tran t_wl_w1 when v(wl)={vdd/2} rise=1
.meas tran t_cross_w1 when v(xcol.xc5.q)=v(xcol.xc5.qb) rise=1
.meas tran write1_ps param='(t_cross_w1-t_wl_w1)*1e12'
.meas tran t_wl_w0 when v(wl)={vdd/2} rise=3
.meas tran t_cross_w0 when v(xcol.xc5.q)=v(xcol.xc5.qb) fall=1
.meas tran write0_ps param='(t_cross_w0-t_wl_w0)*1e12'

* cell current at the first read (stored 1, blb side), as the wordline passes 95%
.meas tran icell find @m.xcol.xc5.xab.msky130_fd_pr__nfet_01v8[id] when v(wl)={0.95*vdd} rise=2

* column energy over the first read cycle, bitline restore included
.meas tran q_read1 integ i(vcol) from=10n to=20n

* bitline differential at sae, positive in the direction of the stored value
.meas tran t_wl_r1 when v(wl)={vdd/2} rise=2
.meas tran t_sae_r1 when v(sae)={vdd/2} rise=1
.meas tran dv_r1 find par('v(xcol.bl)-v(xcol.blb)') when v(sae)={vdd/2} rise=1
.meas tran t_wl_r0 when v(wl)={vdd/2} rise=4
.meas tran t_sae_r0 when v(sae)={vdd/2} rise=2
.meas tran dv_r0 find par('v(xcol.blb)-v(xcol.bl)') when v(sae)={vdd/2} rise=2

* data out, sampled late in each read cycle
.meas tran t_dout_r1 when v(dout)={vdd/2} rise=1
.meas tran t_dout_r0 when v(dout)={vdd/2} fall=1
.meas tran dout_r1 find v(dout) at=19.5n
.meas tran dout_w0 find v(dout) at=29.5n
.meas tran dout_r0 find v(dout) at=39.5n

* figures
.meas tran icell_ua param='1e6*abs(icell)'
.meas tran energy_read_fj param='-1e15*vdd*q_read1'
.meas tran wl_to_sae_ps param='(t_sae_r1-t_wl_r1)*1e12'
.meas tran dvbl_read1_mv param='1000*dv_r1'
.meas tran dvbl_read0_mv param='1000*dv_r0'
.meas tran sae_to_dout1_ps param='(t_dout_r1-t_sae_r1)*1e12'
.meas tran sae_to_dout0_ps param='(t_dout_r0-t_sae_r0)*1e12'
.meas tran errors param='(dout_r1 < vdd/2) + (dout_w0 < vdd/2) + (dout_r0 > vdd/2)'

.save v(wl) v(sae) v(dout) v(xcol.bl) v(xcol.blb) v(xcol.xc5.q) v(xcol.xc5.qb)
.save @m.xcol.xc5.xab.msky130_fd_pr__nfet_01v8[id] i(vcol)

.control
set num_threads=1
.endc

.end
