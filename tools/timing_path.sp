* sram16x16 timing path: delay line, replica, wordline enable, row decoder and SAE driver with their loads
.param code=5
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}

* start and code through kit buffers
vstart start_source 0 pulse(0 {vdd} 0.2n 100p 100p 40n 80n)
xstart_driver start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
vtrim0 trim_source0 0 dc {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim_source1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim_source2 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim_source3 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim_source4 0 dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 trim_source5 0 dc {vdd * (floor(code / 32) - 2 * floor(code / 64))}
xtrim_driver0 trim_source0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim_driver1 trim_source1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim_driver2 trim_source2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim_driver3 trim_source3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim_driver4 trim_source4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim_driver5 trim_source5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* line and decoder, row 0 selected
xline start trim0 trim1 trim2 trim3 trim4 trim5 wler sae vdd 0 delay_line
xdecoder 0 0 0 0 wler 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* wire loads, as in cells/array.py (0.2 fF/um over 50 um)
cw_wl0 wl0 0 10f
cw_sae sae 0 10f

* row 0 and the SAE load, one slice a column, bitlines held by their precharge; the
* output latch loads SAE with its 1.5 um enable foot alone
.subckt row_slice wl sae vdd vss
xcell bl blb wl vdd vss bitcell
xprecharge bl blb vss vdd precharge
xsense bl blb sae s sb vdd vss sense_amp
xfoot foot sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

xslice0 wl0 sae vdd 0 row_slice
xslice1 wl0 sae vdd 0 row_slice
xslice2 wl0 sae vdd 0 row_slice
xslice3 wl0 sae vdd 0 row_slice
xslice4 wl0 sae vdd 0 row_slice
xslice5 wl0 sae vdd 0 row_slice
xslice6 wl0 sae vdd 0 row_slice
xslice7 wl0 sae vdd 0 row_slice
xslice8 wl0 sae vdd 0 row_slice
xslice9 wl0 sae vdd 0 row_slice
xslice10 wl0 sae vdd 0 row_slice
xslice11 wl0 sae vdd 0 row_slice
xslice12 wl0 sae vdd 0 row_slice
xslice13 wl0 sae vdd 0 row_slice
xslice14 wl0 sae vdd 0 row_slice
xslice15 wl0 sae vdd 0 row_slice

* checkerboard row
.ic v(xslice0.xcell.q)=0 v(xslice0.xcell.qb)={vdd}
.ic v(xslice1.xcell.q)={vdd} v(xslice1.xcell.qb)=0
.ic v(xslice2.xcell.q)=0 v(xslice2.xcell.qb)={vdd}
.ic v(xslice3.xcell.q)={vdd} v(xslice3.xcell.qb)=0
.ic v(xslice4.xcell.q)=0 v(xslice4.xcell.qb)={vdd}
.ic v(xslice5.xcell.q)={vdd} v(xslice5.xcell.qb)=0
.ic v(xslice6.xcell.q)=0 v(xslice6.xcell.qb)={vdd}
.ic v(xslice7.xcell.q)={vdd} v(xslice7.xcell.qb)=0
.ic v(xslice8.xcell.q)=0 v(xslice8.xcell.qb)={vdd}
.ic v(xslice9.xcell.q)={vdd} v(xslice9.xcell.qb)=0
.ic v(xslice10.xcell.q)=0 v(xslice10.xcell.qb)={vdd}
.ic v(xslice11.xcell.q)={vdd} v(xslice11.xcell.qb)=0
.ic v(xslice12.xcell.q)=0 v(xslice12.xcell.qb)={vdd}
.ic v(xslice13.xcell.q)={vdd} v(xslice13.xcell.qb)=0
.ic v(xslice14.xcell.q)=0 v(xslice14.xcell.qb)={vdd}
.ic v(xslice15.xcell.q)={vdd} v(xslice15.xcell.qb)=0

.control
set num_threads=1
option trtol=1
save v(start) v(wl0) v(sae) v(wler)
tran 10p 6n

* A runt wordline fails its measure and voids the run; its peak is printed for the reader.
meas tran wordline_peak max v(wl0)
meas tran start_to_sae trig v(start) val=$&vhalf rise=1 targ v(sae) val=$&vhalf rise=1
meas tran start_to_wordline trig v(start) val=$&vhalf rise=1 targ v(wl0) val=$&vhalf rise=1
let window_ps = (start_to_sae - start_to_wordline) * 1e12
let line_ps = start_to_sae * 1e12
let open_ps = start_to_wordline * 1e12
print window_ps line_ps open_ps
.endc

.end
