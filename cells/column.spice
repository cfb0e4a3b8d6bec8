* One column: 16 bitcells on bl and blb with their periphery
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen din sae dout left right vdd vss

* cells, row i on wl<i>
xc0 bl blb wl0 vdd vss bitcell
xc1 bl blb wl1 vdd vss bitcell
xc2 bl blb wl2 vdd vss bitcell
xc3 bl blb wl3 vdd vss bitcell
xc4 bl blb wl4 vdd vss bitcell
xc5 bl blb wl5 vdd vss bitcell
xc6 bl blb wl6 vdd vss bitcell
xc7 bl blb wl7 vdd vss bitcell
xc8 bl blb wl8 vdd vss bitcell
xc9 bl blb wl9 vdd vss bitcell
xc10 bl blb wl10 vdd vss bitcell
xc11 bl blb wl11 vdd vss bitcell
xc12 bl blb wl12 vdd vss bitcell
xc13 bl blb wl13 vdd vss bitcell
xc14 bl blb wl14 vdd vss bitcell
xc15 bl blb wl15 vdd vss bitcell

* bitline wire, 70 um of 0.14 um met1 over field, from the PDK's mcm1f at tt
* Columns are mirrored with a vss strap between neighbouring bitlines, so the outer side of each
* line faces that strap 0.14 um away (105 aF/um to vss) and not the next column's line. The inner
* side has no met1 near it (107 aF/um) and the area adds 0.25 fF.
cw_bl bl vss 15.2f
cw_blb blb vss 15.2f

* neighbour coupling across the strap, about 1 fF a pair of lines, half of it here and half in
* the neighbour
cc_left bl left 0.5f
cc_right blb right 0.5f

* bitline load, MIM above the column
* With the sense amplifier's gates on the bitlines, the line is about 8 fF lighter than with
* isolation devices and sense nodes, so the swing per fine step rose from 45 to 64 mV at tt.
* A unit-like MIM puts it back near 48 mV and tracks the delay line's units over the cap corner.
xcl_bl bl vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xcl_blb blb vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* periphery
xpre bl blb pre_b vdd precharge
xwd bl blb din wen vdd vss write_driver
xsa bl blb sae s sb vdd vss sense_amp
xol s sb sae dout vdd vss output_latch
.ends column
