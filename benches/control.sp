control and row decoder, write, read, idle, read, timed-out read, read, data register setup and hold on two writes

* supplies: control on vdd, decoder on vdd_dec, input drivers and loads on vdrv
vdd vdd 0 {vdd}
vdec vdd_dec 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, 100 MHz, rising at 5 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* access inputs, launched on the falling edge
vcen cen_src 0 pwl(0 {vdd} 20.000n {vdd} 20.100n 0 30.000n 0 30.100n {vdd})
xbcen cen_src 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
vwe we_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 60.000n 0 60.100n {vdd})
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
vd0 din0_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.350n 0 65.450n {vdd} 74.650n {vdd} 74.750n 0)
xbd0 din0_src 0 0 vdrv vdrv din0 sky130_fd_sc_hd__buf_2
vd1 din1_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.300n 0 65.400n {vdd} 74.700n {vdd} 74.800n 0)
xbd1 din1_src 0 0 vdrv vdrv din1 sky130_fd_sc_hd__buf_2
vd2 din2_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.250n 0 65.350n {vdd} 74.750n {vdd} 74.850n 0)
xbd2 din2_src 0 0 vdrv vdrv din2 sky130_fd_sc_hd__buf_2
vd3 din3_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 65.200n 0 65.300n {vdd} 74.800n {vdd} 74.900n 0)
xbd3 din3_src 0 0 vdrv vdrv din3 sky130_fd_sc_hd__buf_2
vd4 din4_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 65.150n 0 65.250n {vdd} 74.850n {vdd} 74.950n 0)
xbd4 din4_src 0 0 vdrv vdrv din4 sky130_fd_sc_hd__buf_2
vd5 din5_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 65.100n 0 65.200n {vdd} 74.900n {vdd} 75.000n 0)
xbd5 din5_src 0 0 vdrv vdrv din5 sky130_fd_sc_hd__buf_2
vd6 din6_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 65.050n 0 65.150n {vdd} 74.950n {vdd} 75.050n 0)
xbd6 din6_src 0 0 vdrv vdrv din6 sky130_fd_sc_hd__buf_2
vd7 din7_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 65.000n 0 65.100n {vdd} 75.000n {vdd} 75.100n 0)
xbd7 din7_src 0 0 vdrv vdrv din7 sky130_fd_sc_hd__buf_2
vd8 din8_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.950n 0 65.050n {vdd} 75.050n {vdd} 75.150n 0)
xbd8 din8_src 0 0 vdrv vdrv din8 sky130_fd_sc_hd__buf_2
vd9 din9_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.900n 0 65.000n {vdd} 75.100n {vdd} 75.200n 0)
xbd9 din9_src 0 0 vdrv vdrv din9 sky130_fd_sc_hd__buf_2
vd10 din10_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.850n 0 64.950n {vdd} 75.150n {vdd} 75.250n 0)
xbd10 din10_src 0 0 vdrv vdrv din10 sky130_fd_sc_hd__buf_2
vd11 din11_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 64.800n 0 64.900n {vdd} 75.200n {vdd} 75.300n 0)
xbd11 din11_src 0 0 vdrv vdrv din11 sky130_fd_sc_hd__buf_2
vd12 din12_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.750n 0 64.850n {vdd} 75.250n {vdd} 75.350n 0)
xbd12 din12_src 0 0 vdrv vdrv din12 sky130_fd_sc_hd__buf_2
vd13 din13_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.700n 0 64.800n {vdd} 75.300n {vdd} 75.400n 0)
xbd13 din13_src 0 0 vdrv vdrv din13 sky130_fd_sc_hd__buf_2
vd14 din14_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.650n 0 64.750n {vdd} 75.350n {vdd} 75.450n 0)
xbd14 din14_src 0 0 vdrv vdrv din14 sky130_fd_sc_hd__buf_2
vd15 din15_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd} 60.100n 0 64.600n 0 64.700n {vdd} 75.400n {vdd} 75.500n 0)
xbd15 din15_src 0 0 vdrv vdrv din15 sky130_fd_sc_hd__buf_2

* delay-line stand-in: wler opens the wordline where the replica does at tt, 1.8 ns after
* the edge, for 0.55 ns, a window long enough for a full wordline at ss; sae follows and
* ends with start
vwler wler_src 0 pwl(0 0 16.80n 0 16.90n {vdd} 17.35n {vdd} 17.45n 0 36.80n 0 36.90n {vdd} 37.35n {vdd} 37.45n 0 56.80n 0 56.90n {vdd} 57.35n {vdd} 57.45n 0)
xbwler wler_src 0 0 vdrv vdrv wler sky130_fd_sc_hd__buf_4
vsae sae_src 0 pwl(0 0 17.35n 0 17.45n {vdd} 20.00n {vdd} 20.10n 0 37.35n 0 37.45n {vdd} 40.00n {vdd} 40.10n 0 57.35n 0 57.45n {vdd} 60.00n {vdd} 60.10n 0)
xbsae sae_src start 0 0 vdrv vdrv sae sky130_fd_sc_hd__and2_4
cw_sae sae 0 150f $ 16 sense amp enables of 8 fF and 40 um of met1

* blocks
xctl clk cen we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 sae ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12
+ wd13 wd14 wd15 pre_b wen start wlw vdd 0 control
xdec ra0 ra1 ra2 ra3 wler wlw wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_dec 0 row_decoder

* loads: each wordline carries its row's 32 access gates, as one device for the 16 that
* hold 0 on their side (precharged bitline to a low cell node) and one for the 16 that hold 1,
* and the array's wire;
* each column gets its precharge and write driver on bitlines of 25.8 fF
xwl0a vdrv wl0 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl0b vdrv wl0 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl0 wl0 0 10f $ 50 um of wordline
xwl1a vdrv wl1 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl1b vdrv wl1 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl1 wl1 0 10f $ 50 um of wordline
xwl2a vdrv wl2 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl2b vdrv wl2 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl2 wl2 0 10f $ 50 um of wordline
xwl3a vdrv wl3 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl3b vdrv wl3 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl3 wl3 0 10f $ 50 um of wordline
xwl4a vdrv wl4 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl4b vdrv wl4 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl4 wl4 0 10f $ 50 um of wordline
xwl5a vdrv wl5 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl5b vdrv wl5 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl5 wl5 0 10f $ 50 um of wordline
xwl6a vdrv wl6 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl6b vdrv wl6 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl6 wl6 0 10f $ 50 um of wordline
xwl7a vdrv wl7 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl7b vdrv wl7 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl7 wl7 0 10f $ 50 um of wordline
xwl8a vdrv wl8 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl8b vdrv wl8 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl8 wl8 0 10f $ 50 um of wordline
xwl9a vdrv wl9 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl9b vdrv wl9 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl9 wl9 0 10f $ 50 um of wordline
xwl10a vdrv wl10 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl10b vdrv wl10 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl10 wl10 0 10f $ 50 um of wordline
xwl11a vdrv wl11 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl11b vdrv wl11 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl11 wl11 0 10f $ 50 um of wordline
xwl12a vdrv wl12 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl12b vdrv wl12 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl12 wl12 0 10f $ 50 um of wordline
xwl13a vdrv wl13 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl13b vdrv wl13 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl13 wl13 0 10f $ 50 um of wordline
xwl14a vdrv wl14 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl14b vdrv wl14 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl14 wl14 0 10f $ 50 um of wordline
xwl15a vdrv wl15 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, low side
xwl15b vdrv wl15 vdrv 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 16 access gates, high side
cw_wl15 wl15 0 10f $ 50 um of wordline
xpre0 bl0 blb0 pre_b vdrv precharge
xwd0 bl0 blb0 wd0 wen vdrv 0 write_driver
cw_bl0 bl0 0 25.8f
cw_blb0 blb0 0 25.8f
xpre1 bl1 blb1 pre_b vdrv precharge
xwd1 bl1 blb1 wd1 wen vdrv 0 write_driver
cw_bl1 bl1 0 25.8f
cw_blb1 blb1 0 25.8f
xpre2 bl2 blb2 pre_b vdrv precharge
xwd2 bl2 blb2 wd2 wen vdrv 0 write_driver
cw_bl2 bl2 0 25.8f
cw_blb2 blb2 0 25.8f
xpre3 bl3 blb3 pre_b vdrv precharge
xwd3 bl3 blb3 wd3 wen vdrv 0 write_driver
cw_bl3 bl3 0 25.8f
cw_blb3 blb3 0 25.8f
xpre4 bl4 blb4 pre_b vdrv precharge
xwd4 bl4 blb4 wd4 wen vdrv 0 write_driver
cw_bl4 bl4 0 25.8f
cw_blb4 blb4 0 25.8f
xpre5 bl5 blb5 pre_b vdrv precharge
xwd5 bl5 blb5 wd5 wen vdrv 0 write_driver
cw_bl5 bl5 0 25.8f
cw_blb5 blb5 0 25.8f
xpre6 bl6 blb6 pre_b vdrv precharge
xwd6 bl6 blb6 wd6 wen vdrv 0 write_driver
cw_bl6 bl6 0 25.8f
cw_blb6 blb6 0 25.8f
xpre7 bl7 blb7 pre_b vdrv precharge
xwd7 bl7 blb7 wd7 wen vdrv 0 write_driver
cw_bl7 bl7 0 25.8f
cw_blb7 blb7 0 25.8f
xpre8 bl8 blb8 pre_b vdrv precharge
xwd8 bl8 blb8 wd8 wen vdrv 0 write_driver
cw_bl8 bl8 0 25.8f
cw_blb8 blb8 0 25.8f
xpre9 bl9 blb9 pre_b vdrv precharge
xwd9 bl9 blb9 wd9 wen vdrv 0 write_driver
cw_bl9 bl9 0 25.8f
cw_blb9 blb9 0 25.8f
xpre10 bl10 blb10 pre_b vdrv precharge
xwd10 bl10 blb10 wd10 wen vdrv 0 write_driver
cw_bl10 bl10 0 25.8f
cw_blb10 blb10 0 25.8f
xpre11 bl11 blb11 pre_b vdrv precharge
xwd11 bl11 blb11 wd11 wen vdrv 0 write_driver
cw_bl11 bl11 0 25.8f
cw_blb11 blb11 0 25.8f
xpre12 bl12 blb12 pre_b vdrv precharge
xwd12 bl12 blb12 wd12 wen vdrv 0 write_driver
cw_bl12 bl12 0 25.8f
cw_blb12 blb12 0 25.8f
xpre13 bl13 blb13 pre_b vdrv precharge
xwd13 bl13 blb13 wd13 wen vdrv 0 write_driver
cw_bl13 bl13 0 25.8f
cw_blb13 blb13 0 25.8f
xpre14 bl14 blb14 pre_b vdrv precharge
xwd14 bl14 blb14 wd14 wen vdrv 0 write_driver
cw_bl14 bl14 0 25.8f
cw_blb14 blb14 0 25.8f
xpre15 bl15 blb15 pre_b vdrv precharge
xwd15 bl15 blb15 wd15 wen vdrv 0 write_driver
cw_bl15 bl15 0 25.8f
cw_blb15 blb15 0 25.8f

* wires between blocks, as in cells/sram16x16.spice and cells/array.py
cw_ra0 ra0 0 10f
cw_ra1 ra1 0 10f
cw_ra2 ra2 0 10f
cw_ra3 ra3 0 10f
cw_wlw wlw 0 6f
cw_wler wler 0 15f
cw_pre_b pre_b 0 14f
cw_wen wen 0 14f
cw_wd0 wd0 0 4f
cw_wd1 wd1 0 4.6f
cw_wd2 wd2 0 5.2f
cw_wd3 wd3 0 5.8f
cw_wd4 wd4 0 6.4f
cw_wd5 wd5 0 7.2f
cw_wd6 wd6 0 7.8f
cw_wd7 wd7 0 8.4f
cw_wd8 wd8 0 9f
cw_wd9 wd9 0 9.6f
cw_wd10 wd10 0 10.2f
cw_wd11 wd11 0 10.8f
cw_wd12 wd12 0 11.4f
cw_wd13 wd13 0 12f
cw_wd14 wd14 0 12.6f
cw_wd15 wd15 0 13.2f
cw_start start 0 10f $ delay-line start input and 30 um of met1

* registers cleared, as the macro benches start them
.ic v(xctl.xaddr0.m)=0 v(xctl.xaddr0.mb)=1.6 v(xctl.addr0_s)=1.6 v(xctl.xaddr0.t)=0
.ic v(xctl.xaddr1.m)=0 v(xctl.xaddr1.mb)=1.6 v(xctl.addr1_s)=1.6 v(xctl.xaddr1.t)=0
.ic v(xctl.xaddr2.m)=0 v(xctl.xaddr2.mb)=1.6 v(xctl.addr2_s)=1.6 v(xctl.xaddr2.t)=0
.ic v(xctl.xaddr3.m)=0 v(xctl.xaddr3.mb)=1.6 v(xctl.addr3_s)=1.6 v(xctl.xaddr3.t)=0
.ic v(xctl.xdin0.m)=0 v(xctl.xdin0.mb)=1.6 v(xctl.din0_s)=1.6 v(xctl.xdin0.t)=0
.ic v(xctl.xdin1.m)=0 v(xctl.xdin1.mb)=1.6 v(xctl.din1_s)=1.6 v(xctl.xdin1.t)=0
.ic v(xctl.xdin2.m)=0 v(xctl.xdin2.mb)=1.6 v(xctl.din2_s)=1.6 v(xctl.xdin2.t)=0
.ic v(xctl.xdin3.m)=0 v(xctl.xdin3.mb)=1.6 v(xctl.din3_s)=1.6 v(xctl.xdin3.t)=0
.ic v(xctl.xdin4.m)=0 v(xctl.xdin4.mb)=1.6 v(xctl.din4_s)=1.6 v(xctl.xdin4.t)=0
.ic v(xctl.xdin5.m)=0 v(xctl.xdin5.mb)=1.6 v(xctl.din5_s)=1.6 v(xctl.xdin5.t)=0
.ic v(xctl.xdin6.m)=0 v(xctl.xdin6.mb)=1.6 v(xctl.din6_s)=1.6 v(xctl.xdin6.t)=0
.ic v(xctl.xdin7.m)=0 v(xctl.xdin7.mb)=1.6 v(xctl.din7_s)=1.6 v(xctl.xdin7.t)=0
.ic v(xctl.xdin8.m)=0 v(xctl.xdin8.mb)=1.6 v(xctl.din8_s)=1.6 v(xctl.xdin8.t)=0
.ic v(xctl.xdin9.m)=0 v(xctl.xdin9.mb)=1.6 v(xctl.din9_s)=1.6 v(xctl.xdin9.t)=0
.ic v(xctl.xdin10.m)=0 v(xctl.xdin10.mb)=1.6 v(xctl.din10_s)=1.6 v(xctl.xdin10.t)=0
.ic v(xctl.xdin11.m)=0 v(xctl.xdin11.mb)=1.6 v(xctl.din11_s)=1.6 v(xctl.xdin11.t)=0
.ic v(xctl.xdin12.m)=0 v(xctl.xdin12.mb)=1.6 v(xctl.din12_s)=1.6 v(xctl.xdin12.t)=0
.ic v(xctl.xdin13.m)=0 v(xctl.xdin13.mb)=1.6 v(xctl.din13_s)=1.6 v(xctl.xdin13.t)=0
.ic v(xctl.xdin14.m)=0 v(xctl.xdin14.mb)=1.6 v(xctl.din14_s)=1.6 v(xctl.xdin14.t)=0
.ic v(xctl.xdin15.m)=0 v(xctl.xdin15.mb)=1.6 v(xctl.din15_s)=1.6 v(xctl.xdin15.t)=0
.ic v(xctl.xread.m)=0 v(xctl.xread.mb)=1.6 v(xctl.read_s)=1.6 v(xctl.xread.t)=0
.ic v(xctl.xwrite.m)=0 v(xctl.xwrite.mb)=1.6 v(xctl.write_s)=1.6 v(xctl.xwrite.t)=0
.ic v(xctl.g_m)=0 v(xctl.g_mb)=1.6

.control
set num_threads=1
save v(vdd) i(vdec) v(ra0) v(ra1) v(ra2) v(ra3) v(xdec.rab0) v(xdec.rab1) v(xdec.rab2) v(xdec.rab3) v(xdec.qb3) v(clk) v(start) v(pre_b) v(wen) v(wlw) v(wler) v(sae) i(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
tran 5p 78n

let vdd1 = v(vdd)[0]
let vh = vdd1 / 2
let vlo = vdd1 * 0.1
let vhi = vdd1 * 0.9
let none = -1e9
let missing = 0

* wordlines: expected row per cycle, 99 for none
compose rows values 5 5 99 10 99 12 0 0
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
    let open = top gt vhi
    let shut = top lt vlo
    let wanted = rows[cycle] eq row
    if open ne wanted
      let wl_errors = wl_errors + 1
      echo wrong wordline state: cycle $&cycle row $&row
    else
      if open eq shut
        let wl_errors = wl_errors + 1
        echo runt wordline: cycle $&cycle row $&row
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* registered data one ns after each of the first six edges: only the write at the first edge
* loads the data registers, and wd holds its word while din moves during the reads after it
compose data values 42435 42435 42435 42435 42435 42435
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

* supply energy per cycle, from just before one edge to just before the next; the read of
* row 12 after row 3 moves every address bit (to the falling edge, where the write after it begins)
let e_write_pj = none
let e_read_pj = none
let e_idle_pj = none
let e_read_other_pj = none
let e_read_all_pj = none
meas tran e_write_pj integ i(vdd) from=4.8n to=14.8n > /dev/null
meas tran e_read_pj integ i(vdd) from=14.8n to=24.8n > /dev/null
meas tran e_idle_pj integ i(vdd) from=24.8n to=34.8n > /dev/null
meas tran e_read_other_pj integ i(vdd) from=34.8n to=44.8n > /dev/null
meas tran e_read_all_pj integ i(vdd) from=54.8n to=60.05n > /dev/null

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

* address, cycle 6: row 3 to row 12 moves every bit
let clk6 = none
let wler3 = none
meas tran clk6 when v(clk)=$&vh rise=6 > /dev/null
meas tran wler3 when v(wler)=$&vh rise=3 > /dev/null
let clk_to_ra_ps = none
let clk_to_rab_ps = none
let address_settled = none
let bit = 0
while bit < 4
  let ra_at = none
  let rab_at = none
  meas tran ra_at when v(ra$&bit)=$&vh cross=1 from=$&clk6 > /dev/null
  meas tran rab_at when v(xdec.rab$&bit)=$&vh cross=1 from=$&clk6 > /dev/null
  if ra_at eq none
    let missing = missing + 1
  end
  if rab_at eq none
    let missing = missing + 1
  end
  let ra_ps = (ra_at - clk6) * 1e12
  let rab_ps = (rab_at - clk6) * 1e12
  if clk_to_ra_ps lt ra_ps
    let clk_to_ra_ps = ra_ps
  end
  if clk_to_rab_ps lt rab_ps
    let clk_to_rab_ps = rab_ps
  end
  let bit = bit + 1
end
let qb_at = none
meas tran qb_at when v(xdec.qb3)=$&vh fall=1 from=$&clk6 > /dev/null
let clk_to_row_select_ps = (qb_at - clk6) * 1e12
let out_address_margin_ps = (wler3 - qb_at) * 1e12

* decoder supply energy per cycle
let e_write_dec_pj = none
let e_read_dec_pj = none
let e_idle_dec_pj = none
let e_read_other_dec_pj = none
let e_read_all_dec_pj = none
meas tran e_write_dec_pj integ i(vdec) from=4.8n to=14.8n > /dev/null
meas tran e_read_dec_pj integ i(vdec) from=14.8n to=24.8n > /dev/null
meas tran e_idle_dec_pj integ i(vdec) from=24.8n to=34.8n > /dev/null
meas tran e_read_other_dec_pj integ i(vdec) from=34.8n to=44.8n > /dev/null
meas tran e_read_all_dec_pj integ i(vdec) from=54.8n to=60.05n > /dev/null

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
let out_e_write_dec_pj = e_write_dec_pj * pj
let out_e_read_dec_pj = e_read_dec_pj * pj
let out_e_idle_dec_pj = e_idle_dec_pj * pj
let out_e_read_other_dec_pj = e_read_other_dec_pj * pj
let out_e_read_all_pj = e_read_all_pj * pj
let out_e_read_all_dec_pj = e_read_all_dec_pj * pj
let out_clk_to_ra_ps = clk_to_ra_ps
let out_clk_to_rab_ps = clk_to_rab_ps
let out_clk_to_row_select_ps = clk_to_row_select_ps

foreach name clk_to_start_ps clk_to_pre_b_ps wler_to_wl_rise_ps wler_to_wl_fall_ps wl_rise_ps wl_fall_ps sae_to_pre_b_fall_ps sae_to_start_fall_ps clk_to_pre_b_write_ps clk_to_wl_write_ps wlw_width_ps wl_write_width_ps wlw_fall wen_fall pre_b_fall timeout_ps timeout_pre_b_ps e_write_pj e_read_pj e_idle_pj e_read_other_pj e_write_dec_pj e_read_dec_pj e_idle_dec_pj e_read_other_dec_pj e_read_all_pj e_read_all_dec_pj clk7 clk8 clk6 wler3 qb_at setup_ps setup_fail_ps hold_ps hold_fail_ps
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
foreach name clk_to_start_ps clk_to_pre_b_ps clk_to_pre_b_write_ps wler_to_wl_rise_ps wler_to_wl_fall_ps wl_rise_ps wl_fall_ps clk_to_wl_write_ps wlw_width_ps wl_write_width_ps wen_after_wlw_ps pre_b_after_wen_ps sae_to_pre_b_fall_ps sae_to_start_fall_ps start_after_pre_b_ps timeout_ps timeout_pre_b_ps setup_ps setup_fail_ps hold_ps hold_fail_ps e_write_pj e_read_pj e_idle_pj e_read_other_pj e_write_dec_pj e_read_dec_pj e_idle_dec_pj e_read_other_dec_pj e_read_all_pj e_read_all_dec_pj clk_to_ra_ps clk_to_rab_ps clk_to_row_select_ps address_margin_ps
  let value = out_$name
  echo $name = $&value
end
.endc

.end
