* One column: 16 bitcells on bl and blb with their periphery
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen din sae dout vdd vss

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

* bitline wire, 70 um of 0.14 um met1 over field from the PDK's mcm1f (0.25 fF area, 15.0 fF fringe)
cw_bl bl vss 15.3f
cw_blb blb vss 15.3f

* periphery
xpre bl blb pre_b vdd precharge
xwd bl blb din wen vdd vss write_driver
xsa bl blb sae s sb vdd vss sense_amp
xol s sb sae dout vdd vss output_latch
.ends column
