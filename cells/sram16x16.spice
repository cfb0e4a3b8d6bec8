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
.ends sram16x16
