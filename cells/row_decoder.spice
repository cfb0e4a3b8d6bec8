* sram16x16 row decoder, dummy row and sense enable driver

* predecode gate, active low
.subckt row_decoder_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static path
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static path
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the PMOS
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the PMOS
.ends row_decoder_nand2

* one row: select, read and write gates, wordline driver
.subckt row_decoder_row pb qb wler wlw wl vdd vss

* row select, static
xpsq sel_x qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, select settles 220 ps after the address at tt
xpsp sel pb sel_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, select settles 220 ps after the address at tt
xnsp sel pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnsq sel qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* read gate
* wler is next to the output because sel settles long before it.
xnrr read_b wler read_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wler load, sets the wordline rise
xnrs read_n sel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wider than xnrr so xnrr sets the stack
xprr read_b wler vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the wordline fall, wler load
xprs read_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds an unselected row off

* write gate
xnww write_b wlw write_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wlw load
xnws write_n sel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wider than xnww so xnww sets the stack
xpww write_b wlw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wlw load
xpws write_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds an unselected row off

* wordline driver, 103 fF measured
* The write input sits at the bottom of the stack, so in a read its node is already at vss
* and only read_b's device has to turn on.
xpdr wl read_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wordline rise near 160 ps at tt
xpdw wl write_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ write rise, above 95% in a 1 ns pulse at every corner
xndr wl read_b drive_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked pair, wordline fall near 130 ps at tt
xndw drive_n write_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked pair, wordline fall near 130 ps at tt
.ends row_decoder_row

* dummy row: the read gate and driver of a row at reduced size, always selected, on done_b
* The dummy wordline rests high and falls with done_b. Its load is the gate area of four cells'
* access devices with the channel ends on the rails, because real cells on a line that rests
* high would draw read current all the time. The gate and driver are larger than a quarter of
* the row's so the dummy wordline falls early by about the delay of the sae driver.
.subckt row_decoder_dummy done_b dwl vdd vss

* read gate
xnrr read_b done_b read_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path only
xnrs read_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path only
xprr read_b done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with xndr, places sae on the wordline fall
xprs read_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the row's hold device, always off

* driver
xpdr dwl read_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the dummy wordline at reset
xpdw dwl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the write pull-up, always off
xndr dwl read_b drive_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ with xprr, places sae on the wordline fall
xndw drive_n vdd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ with xprr, places sae on the wordline fall

* quarter wordline, at the cell's access device size
xa0 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb0 vdd dwl vdd vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa1 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb1 vdd dwl vdd vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa2 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb2 vdd dwl vdd vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xa3 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xb3 vdd dwl vdd vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
cw dwl vss 2.5f
.ends row_decoder_dummy

.subckt row_decoder ra0 ra1 ra2 ra3 wler wlw done_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae vdd vss

* address complements
xpc0 rab0 ra0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode inputs
xnc0 rab0 ra0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode inputs
xpc1 rab1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode inputs
xnc1 rab1 ra1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode inputs
xpc2 rab2 ra2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode inputs
xnc2 rab2 ra2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode inputs
xpc3 rab3 ra3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode inputs
xnc3 rab3 ra3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode inputs

* predecode, low pair
xpb0 rab0 rab1 pb0 vdd vss row_decoder_nand2
xpb1 ra0 rab1 pb1 vdd vss row_decoder_nand2
xpb2 rab0 ra1 pb2 vdd vss row_decoder_nand2
xpb3 ra0 ra1 pb3 vdd vss row_decoder_nand2

* predecode, high pair
xqb0 rab2 rab3 qb0 vdd vss row_decoder_nand2
xqb1 ra2 rab3 qb1 vdd vss row_decoder_nand2
xqb2 rab2 ra3 qb2 vdd vss row_decoder_nand2
xqb3 ra2 ra3 qb3 vdd vss row_decoder_nand2

* predecode and enable wires along the rows
cwpb0 pb0 vss 4f
cwpb1 pb1 vss 4f
cwpb2 pb2 vss 4f
cwpb3 pb3 vss 4f
cwqb0 qb0 vss 4f
cwqb1 qb1 vss 4f
cwqb2 qb2 vss 4f
cwqb3 qb3 vss 4f
cwwler wler vss 8f
cwwlw wlw vss 8f

* rows
xrow0 pb0 qb0 wler wlw wl0 vdd vss row_decoder_row
xrow1 pb1 qb0 wler wlw wl1 vdd vss row_decoder_row
xrow2 pb2 qb0 wler wlw wl2 vdd vss row_decoder_row
xrow3 pb3 qb0 wler wlw wl3 vdd vss row_decoder_row
xrow4 pb0 qb1 wler wlw wl4 vdd vss row_decoder_row
xrow5 pb1 qb1 wler wlw wl5 vdd vss row_decoder_row
xrow6 pb2 qb1 wler wlw wl6 vdd vss row_decoder_row
xrow7 pb3 qb1 wler wlw wl7 vdd vss row_decoder_row
xrow8 pb0 qb2 wler wlw wl8 vdd vss row_decoder_row
xrow9 pb1 qb2 wler wlw wl9 vdd vss row_decoder_row
xrow10 pb2 qb2 wler wlw wl10 vdd vss row_decoder_row
xrow11 pb3 qb2 wler wlw wl11 vdd vss row_decoder_row
xrow12 pb0 qb3 wler wlw wl12 vdd vss row_decoder_row
xrow13 pb1 qb3 wler wlw wl13 vdd vss row_decoder_row
xrow14 pb2 qb3 wler wlw wl14 vdd vss row_decoder_row
xrow15 pb3 qb3 wler wlw wl15 vdd vss row_decoder_row

* dummy row and sense enable driver
xdummy done_b dwl vdd vss row_decoder_dummy
xpsae sae dwl vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sae rise near 130 ps into about 100 fF at tt
xnsae sae dwl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sae fall is not timed
.ends row_decoder
