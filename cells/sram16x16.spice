* sram16x16: 16 words of 16 bits, read timing set by trim
.subckt sram16x16 clk cen we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2 trim3 trim4 trim5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss

* input registers and access sequence
xctl clk cen we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ sae ra0 ra1 ra2 ra3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ pre_b wen start wlw vdd vss control

* trimmed read timing: wordline enable and sense enable
xdl start trim0 trim1 trim2 trim3 trim4 trim5 wler sae vdd vss delay_line

* row decode and wordline drivers
xdec ra0 ra1 ra2 ra3 wler wlw
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* cells, bitline periphery and outputs
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b wen sae wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss array

* wires between blocks, met1 at about 0.2 fF/um as in cells/array.py
cw_ra0 ra0 vss 10f $ 50 um, control to the predecoders
cw_ra1 ra1 vss 10f $ 50 um, control to the predecoders
cw_ra2 ra2 vss 10f $ 50 um, control to the predecoders
cw_ra3 ra3 vss 10f $ 50 um, control to the predecoders
cw_wlw wlw vss 6f $ 30 um, control to the decoder
cw_start start vss 6f $ 30 um, control to the delay line
cw_wler wler vss 15f $ 75 um, delay line to the four predecoders
cw_sae sae vss 14f $ 70 um, delay line to the first column and back to the control
cw_pre_b pre_b vss 4f $ 20 um, control to the first column
cw_wen wen vss 4f $ 20 um, control to the first column
cw_wd0 wd0 vss 4f $ 20 um
cw_wd1 wd1 vss 4.6f $ 23 um
cw_wd2 wd2 vss 5.2f $ 26 um
cw_wd3 wd3 vss 5.8f $ 29 um
cw_wd4 wd4 vss 6.4f $ 32 um
cw_wd5 wd5 vss 7.2f $ 36 um
cw_wd6 wd6 vss 7.8f $ 39 um
cw_wd7 wd7 vss 8.4f $ 42 um
cw_wd8 wd8 vss 9f $ 45 um
cw_wd9 wd9 vss 9.6f $ 48 um
cw_wd10 wd10 vss 10.2f $ 51 um
cw_wd11 wd11 vss 10.8f $ 54 um
cw_wd12 wd12 vss 11.4f $ 57 um
cw_wd13 wd13 vss 12f $ 60 um
cw_wd14 wd14 vss 12.6f $ 63 um
cw_wd15 wd15 vss 13.2f $ 66 um
.ends sram16x16
