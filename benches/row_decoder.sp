Row decoder with the array, column muxes and sense amplifiers

.include ../circuit/array.spice
.option bypass=1

* Supply
vdd vdd 0 {vdd}

* Clock, low in the first half of each 10 ns cycle
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk_in 100
xclock_buffer clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Logic inputs, set 4 ns before each rising edge
* cycle 1 reads row 10 column 2, cycle 2 reads row 5 column 0, cycle 3 writes 0 to row 5 column 0,
* cycle 4 reads it back, cycle 5 calibrates, cycles 0 and 6 are idle
ven en_source 0 pwl(0 0 11n 0 11.1n {vdd} 51n {vdd} 51.1n 0)
vwe we_source 0 pwl(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)
vcal cal_source 0 pwl(0 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0)
vra0 ra0_source 0 pwl(0 0 21n 0 21.1n {vdd})
vra1 ra1_source 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
vra2 ra2_source 0 pwl(0 0 21n 0 21.1n {vdd})
vra3 ra3_source 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
vca0 ca0_source 0 0
vca1 ca1_source 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
vwd wd_source 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
vrd rd_source 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)

* Logic clock tree, input registers, their output buffers and the core's input buffers
* The registers sit behind a clock-tree buffer and drive a buf_2 before the core's own buf_2, as
* a synthesised logic block would, so the access clock's margin covers both.
xclock_tree clk 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_8
ren en_source en_d 100
xflop_en clk_tree en_d 0 0 vdd vdd en_q sky130_fd_sc_hd__dfxtp_1
xout_en en_q 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_2
xbuf_en en_out 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
rwe we_source we_d 100
xflop_we clk_tree we_d 0 0 vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
xout_we we_q 0 0 vdd vdd we_out sky130_fd_sc_hd__buf_2
xbuf_we we_out 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
rcal cal_source cal_d 100
xflop_cal clk_tree cal_d 0 0 vdd vdd cal_q sky130_fd_sc_hd__dfxtp_1
xout_cal cal_q 0 0 vdd vdd cal_out sky130_fd_sc_hd__buf_2
xbuf_cal cal_out 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
rra0 ra0_source ra0_d 100
xflop_ra0 clk_tree ra0_d 0 0 vdd vdd ra0_q sky130_fd_sc_hd__dfxtp_1
xout_ra0 ra0_q 0 0 vdd vdd ra0_out sky130_fd_sc_hd__buf_2
xbuf_ra0 ra0_out 0 0 vdd vdd ra0 sky130_fd_sc_hd__buf_2
rra1 ra1_source ra1_d 100
xflop_ra1 clk_tree ra1_d 0 0 vdd vdd ra1_q sky130_fd_sc_hd__dfxtp_1
xout_ra1 ra1_q 0 0 vdd vdd ra1_out sky130_fd_sc_hd__buf_2
xbuf_ra1 ra1_out 0 0 vdd vdd ra1 sky130_fd_sc_hd__buf_2
rra2 ra2_source ra2_d 100
xflop_ra2 clk_tree ra2_d 0 0 vdd vdd ra2_q sky130_fd_sc_hd__dfxtp_1
xout_ra2 ra2_q 0 0 vdd vdd ra2_out sky130_fd_sc_hd__buf_2
xbuf_ra2 ra2_out 0 0 vdd vdd ra2 sky130_fd_sc_hd__buf_2
rra3 ra3_source ra3_d 100
xflop_ra3 clk_tree ra3_d 0 0 vdd vdd ra3_q sky130_fd_sc_hd__dfxtp_1
xout_ra3 ra3_q 0 0 vdd vdd ra3_out sky130_fd_sc_hd__buf_2
xbuf_ra3 ra3_out 0 0 vdd vdd ra3 sky130_fd_sc_hd__buf_2
rca0 ca0_source ca0_d 100
xflop_ca0 clk_tree ca0_d 0 0 vdd vdd ca0_q sky130_fd_sc_hd__dfxtp_1
xout_ca0 ca0_q 0 0 vdd vdd ca0_out sky130_fd_sc_hd__buf_2
xbuf_ca0 ca0_out 0 0 vdd vdd ca0 sky130_fd_sc_hd__buf_2
rca1 ca1_source ca1_d 100
xflop_ca1 clk_tree ca1_d 0 0 vdd vdd ca1_q sky130_fd_sc_hd__dfxtp_1
xout_ca1 ca1_q 0 0 vdd vdd ca1_out sky130_fd_sc_hd__buf_2
xbuf_ca1 ca1_out 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_2
rwd wd_source wd_d 100
xflop_wd clk_tree wd_d 0 0 vdd vdd wd_q sky130_fd_sc_hd__dfxtp_1
xout_wd wd_q 0 0 vdd vdd wd_out sky130_fd_sc_hd__buf_2
xbuf_wd wd_out 0 0 vdd vdd wd sky130_fd_sc_hd__buf_2
rrd rd_source rd_d 100
xflop_rd clk_tree rd_d 0 0 vdd vdd rd_q sky130_fd_sc_hd__dfxtp_1
xout_rd rd_q 0 0 vdd vdd rd_out sky130_fd_sc_hd__buf_2
xbuf_rd rd_out 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2

* Decoder under test
xdecoder ra0 ra1 ra2 ra3 ca0 ca1 en we cal clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 se wp pcb0 pcb1 pcb2 pcb3 dpcb vdd vdd 0 row_decoder

* Array with precharge
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pcb0 pcb1 pcb2 pcb3 vdd 0 array

* Column muxes and sense amplifiers at trim code zero, with their output buffers
xmux0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 wp wd dl0 dlb0 dpcb vdd 0 column_mux
xsa0 dl0 dlb0 se rd 0 0 0 0 0 0 0 0 0 0 out0 dec0 vdd 0 sense_amp
xbuf_q0 out0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_4
xbuf_dec0 dec0 0 0 vdd vdd decision0 sky130_fd_sc_hd__buf_2
cw_out0 out0 0 2f
cw_dec0 dec0 0 2f
xmux1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 wp wd dl1 dlb1 dpcb vdd 0 column_mux
xsa1 dl1 dlb1 se rd 0 0 0 0 0 0 0 0 0 0 out1 dec1 vdd 0 sense_amp
xbuf_q1 out1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_4
xbuf_dec1 dec1 0 0 vdd vdd decision1 sky130_fd_sc_hd__buf_2
cw_out1 out1 0 2f
cw_dec1 dec1 0 2f
xmux2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 wp wd dl2 dlb2 dpcb vdd 0 column_mux
xsa2 dl2 dlb2 se rd 0 0 0 0 0 0 0 0 0 0 out2 dec2 vdd 0 sense_amp
xbuf_q2 out2 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_4
xbuf_dec2 dec2 0 0 vdd vdd decision2 sky130_fd_sc_hd__buf_2
cw_out2 out2 0 2f
cw_dec2 dec2 0 2f
xmux3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 wp wd dl3 dlb3 dpcb vdd 0 column_mux
xsa3 dl3 dlb3 se rd 0 0 0 0 0 0 0 0 0 0 out3 dec3 vdd 0 sense_amp
xbuf_q3 out3 0 0 vdd vdd q3 sky130_fd_sc_hd__buf_4
xbuf_dec3 dec3 0 0 vdd vdd decision3 sky130_fd_sc_hd__buf_2
cw_out3 out3 0 2f
cw_dec3 dec3 0 2f

* Wire loads of the core
cw_se se 0 4f
cw_wp wp 0 4f
cw_dpcb dpcb 0 4f
cw_pcb0 pcb0 0 4f
cw_pcb1 pcb1 0 4f
cw_pcb2 pcb2 0 4f
cw_pcb3 pcb3 0 4f
cw_sel0 sel0 0 4f
cw_sel1 sel1 0 4f
cw_sel2 sel2 0 4f
cw_sel3 sel3 0 4f

* Output latches of the sense amplifiers
.ic v(out0)=0 v(xsa0.out_b)={vdd} v(dec0)=0 v(xsa0.dec_b)={vdd}
.ic v(out1)=0 v(xsa1.out_b)={vdd} v(dec1)=0 v(xsa1.dec_b)={vdd}
.ic v(out2)=0 v(xsa2.out_b)={vdd} v(dec2)=0 v(xsa2.dec_b)={vdd}
.ic v(out3)=0 v(xsa3.out_b)={vdd} v(dec3)=0 v(xsa3.dec_b)={vdd}

* Stored data, the inverse of the checkerboard
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd} v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd}
+ v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd} v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd}
+ v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd} v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd}
+ v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd} v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd} v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd}
+ v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd} v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd}
+ v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd} v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd}
+ v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd} v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vdd} v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vdd}
+ v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vdd} v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vdd}
+ v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vdd} v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vdd}
+ v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vdd} v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vdd}
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd} v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0 v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd} v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd} v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd} v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
+ v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd} v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd} v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
+ v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd} v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0 v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd} v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd} v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd}
+ v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd} v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd}
+ v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd} v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd}
+ v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd} v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd} v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0 v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd} v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
+ v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd} v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd} v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
+ v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd} v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd} v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
+ v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd} v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0 v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd} v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd} v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd}
+ v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd} v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd}
+ v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd} v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd}
+ v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd} v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd} v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd}
+ v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd} v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd}
+ v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd} v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd}
+ v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd} v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd} v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd}
+ v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd} v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd}
+ v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd} v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd}
+ v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd} v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
+ v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
+ v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
+ v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}

.control
save vdd clk xdecoder.aclk se wp pcb0 pcb1 pcb2 pcb3 dpcb sel0 sel1 sel2 sel3 dl0 dlb0 bl0 blb0 bl2 blb2
save en we cal ra0 ra1 ra2 ra3 ca0 ca1
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xarray.xr{$row}c{$column}.q
  end
end
tran 10p 64n

* Thresholds
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Clock and access clock edges of cycles 1 to 5
meas tran clk1 when v(clk)=$&half rise=2
meas tran clk2 when v(clk)=$&half rise=3
meas tran clk3 when v(clk)=$&half rise=4
meas tran clk4 when v(clk)=$&half rise=5
meas tran clk5 when v(clk)=$&half rise=6
meas tran aclk1 when v(xdecoder.aclk)=$&half rise=1 td=$&clk1
meas tran aclk2 when v(xdecoder.aclk)=$&half rise=1 td=$&clk2
meas tran aclk3 when v(xdecoder.aclk)=$&half rise=1 td=$&clk3
meas tran aclk4 when v(xdecoder.aclk)=$&half rise=1 td=$&clk4
meas tran aclk5 when v(xdecoder.aclk)=$&half rise=1 td=$&clk5

* Access margin, access clock rise less the last logic output to change
let access_margin = 1
foreach signal en ra1 ra3 ca1
  meas tran settle when v($signal)=$&half cross=1 td=$&clk1
  if aclk1 - settle < access_margin
    let access_margin = aclk1 - settle
  end
end
foreach signal ra0 ra1 ra2 ra3 ca1
  meas tran settle when v($signal)=$&half cross=1 td=$&clk2
  if aclk2 - settle < access_margin
    let access_margin = aclk2 - settle
  end
end
meas tran settle when v(we)=$&half cross=1 td=$&clk3
if aclk3 - settle < access_margin
  let access_margin = aclk3 - settle
end
meas tran settle when v(we)=$&half cross=1 td=$&clk4
if aclk4 - settle < access_margin
  let access_margin = aclk4 - settle
end
foreach signal en cal
  meas tran settle when v($signal)=$&half cross=1 td=$&clk5
  if aclk5 - settle < access_margin
    let access_margin = aclk5 - settle
  end
end

* Read of row 10 column 2, which holds 0
let dv_dl = v(dl0) - v(dlb0)
let dv_bl2 = v(bl2) - v(blb2)
let dv_bl0 = v(bl0) - v(blb0)
meas tran wl_on1 when v(wl10)=$&half rise=1 td=$&clk1
meas tran wl_start1 when v(wl10)=$&low rise=1 td=$&clk1
meas tran wl_top1 when v(wl10)=$&high rise=1 td=$&clk1
meas tran wl_off1 when v(wl10)=$&half fall=1 td=$&clk1
meas tran se_on1 when v(se)=$&half rise=1 td=$&clk1
meas tran pcb_off1 when v(pcb2)=$&half fall=1 td=$&clk1
meas tran sel_on1 when v(sel2)=$&half rise=1 td=$&clk1
meas tran sel_off1 when v(sel2)=$&half fall=1 td=$&clk1
let window1 = clk1 + 5n
meas tran half_bl1 min v(bl0) from=$&clk1 to=$&window1
meas tran half_blb1 min v(blb0) from=$&clk1 to=$&window1
meas tran dv_dl1 find dv_dl at=$&se_on1
meas tran dv_bl1 find dv_bl2 at=$&se_on1

* Read of row 5 column 0, which holds 1
meas tran wl_on2 when v(wl5)=$&half rise=1 td=$&clk2
meas tran wl_start2 when v(wl5)=$&low rise=1 td=$&clk2
meas tran wl_top2 when v(wl5)=$&high rise=1 td=$&clk2
meas tran wl_off2 when v(wl5)=$&half fall=1 td=$&clk2
meas tran se_on2 when v(se)=$&half rise=1 td=$&clk2
meas tran pcb_off2 when v(pcb0)=$&half fall=1 td=$&clk2
meas tran sel_on2 when v(sel0)=$&half rise=1 td=$&clk2
meas tran sel_off2 when v(sel0)=$&half fall=1 td=$&clk2
meas tran dv_dl2 find dv_dl at=$&se_on2
meas tran dv_bl2 find dv_bl0 at=$&se_on2

* Write of 0 to row 5 column 0
meas tran wl_off3 when v(wl5)=$&half fall=1 td=$&clk3
meas tran wp_off3 when v(wp)=$&half fall=1 td=$&clk3
meas tran pcb_off3 when v(pcb0)=$&half fall=1 td=$&clk3
let window3 = clk3 + 5n
meas tran se_write_peak max v(se) from=$&clk3 to=$&window3

* Read of row 5 column 0 after the write, now 0
meas tran wl_on4 when v(wl5)=$&half rise=1 td=$&clk4
meas tran wl_start4 when v(wl5)=$&low rise=1 td=$&clk4
meas tran wl_top4 when v(wl5)=$&high rise=1 td=$&clk4
meas tran wl_off4 when v(wl5)=$&half fall=1 td=$&clk4
meas tran se_on4 when v(se)=$&half rise=1 td=$&clk4
meas tran pcb_off4 when v(pcb0)=$&half fall=1 td=$&clk4
meas tran sel_on4 when v(sel0)=$&half rise=1 td=$&clk4
meas tran sel_off4 when v(sel0)=$&half fall=1 td=$&clk4
meas tran dv_dl4 find dv_dl at=$&se_on4
meas tran dv_bl4 find dv_bl0 at=$&se_on4

* Line extremes from the first access on
let line_high = 0
let line_low = 10
foreach line bl0 blb0 bl2 blb2 dl0 dlb0
  meas tran peak max v($line) from=$&clk1 to=64n
  meas tran dip min v($line) from=$&clk1 to=64n
  if peak > line_high
    let line_high = peak
  end
  if dip < line_low
    let line_low = dip
  end
end
let line_above_vdd_mv = 1000*(line_high - supply)
let line_low_mv = 1000*line_low

* Calibration: SE alone, lines precharged
let window5 = clk5 + 5n
meas tran se_on5 when v(se)=$&half rise=1 td=$&clk5
meas tran cal_wl_peak max v(wl5) from=$&clk5 to=$&window5
meas tran cal_sel_peak max v(sel0) from=$&clk5 to=$&window5
meas tran cal_pcb_peak max v(pcb0) from=$&clk5 to=$&window5
meas tran cal_dpcb_peak max v(dpcb) from=$&clk5 to=$&window5

* Wordlines and selects above vdd/2 at one time
let wordlines_high = 0*v(wl0)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wordlines_high = wordlines_high + (v(wl{$row}) gt half)
end
let selects_high = (v(sel0) gt half) + (v(sel1) gt half) + (v(sel2) gt half) + (v(sel3) gt half)
let wordlines_high_max = vecmax(wordlines_high)
let selects_high_max = vecmax(selects_high)

* Read figures, the worst of the three reads
let wl_rise = 0
let aclk_to_wl = 0
let wl_to_se = 1
let se_to_wl_off = 0
let dv_dl_least = 1e3
let dv_dl_most = 0
let dv_bl_least = 1e3
let wl_to_sel = -1
let se_to_sel_off = -1
foreach read 1 2 4
  if sel_on$read - wl_on$read > wl_to_sel
    let wl_to_sel = sel_on$read - wl_on$read
  end
  if sel_off$read - se_on$read > se_to_sel_off
    let se_to_sel_off = sel_off$read - se_on$read
  end
  if wl_top$read - wl_start$read > wl_rise
    let wl_rise = wl_top$read - wl_start$read
  end
  if wl_on$read - aclk$read > aclk_to_wl
    let aclk_to_wl = wl_on$read - aclk$read
  end
  if se_on$read - wl_on$read < wl_to_se
    let wl_to_se = se_on$read - wl_on$read
  end
  if wl_off$read - se_on$read > se_to_wl_off
    let se_to_wl_off = wl_off$read - se_on$read
  end
  if abs(dv_dl$read) < dv_dl_least
    let dv_dl_least = abs(dv_dl$read)
  end
  if abs(dv_dl$read) > dv_dl_most
    let dv_dl_most = abs(dv_dl$read)
  end
  if abs(dv_bl$read) < dv_bl_least
    let dv_bl_least = abs(dv_bl$read)
  end
end
let access_margin_ps = 1e12*access_margin
let wl_to_sel_ps = 1e12*wl_to_sel
let se_to_sel_off_ps = 1e12*se_to_sel_off
let half_selected_swing = supply - half_bl1
if supply - half_blb1 > half_selected_swing
  let half_selected_swing = supply - half_blb1
end
let half_selected_swing_mv = 1000*half_selected_swing
let wl_rise_ps = 1e12*wl_rise
let aclk_to_wl_ps = 1e12*aclk_to_wl
let wl_to_se_ps = 1e12*wl_to_se
let se_to_wl_off_ps = 1e12*se_to_wl_off
let dv_dl_mv = 1000*dv_dl_least
let dv_dl_max_mv = 1000*dv_dl_most
let dv_bl_mv = 1000*dv_bl_least
let read_errors = (dv_dl1 gt 0) + (dv_dl2 lt 0) + (dv_dl4 gt 0)

* A write's wordline and write pulse fall before its column's precharge returns
* A read returns its column's precharge with the select, after the bitlines are cut from the data lines
let wl_fall_to_pcb = pcb_off3 - wp_off3
if pcb_off3 - wl_off3 < wl_fall_to_pcb
  let wl_fall_to_pcb = pcb_off3 - wl_off3
end
let wl_fall_to_pcb_ps = 1e12*wl_fall_to_pcb

* Calibration and write
let cal_se_shift_ps = 1e12*((se_on5 - aclk5) - (se_on2 - aclk2))
let se_write_peak_mv = 1000*se_write_peak
let cal_wl_peak_mv = 1000*cal_wl_peak
let cal_sel_peak_mv = 1000*cal_sel_peak
let cal_dpcb_peak_mv = 1000*cal_dpcb_peak
let cal_pcb_peak_mv = 1000*cal_pcb_peak

* Storage nodes at the start of every access, on the linearized 10 ps grid
set source = $curplot
foreach access 1 2 3 4 5
  let index$access = floor(clk$access/10p)
end
linearize
let wrong = 0
foreach access 1 2 3 4 5
  let index = {$source}.index$access
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let value = v(xarray.xr{$row}c{$column}.q)
      let wrong = wrong + (value[index] gt {$source}.low)*(value[index] lt {$source}.high)
    end
  end
end
let written = v(xarray.xr5c0.q)
let write_errors = written[{$source}.index4] gt {$source}.low
let settled = (wrong eq 0)
set settled = "$&settled"
set write_errors = "$&write_errors"
setplot $source

* Figures
if $settled = 1
  echo "access_margin_ps = $&access_margin_ps"
  echo "aclk_to_wl_ps = $&aclk_to_wl_ps"
  echo "wl_rise_ps = $&wl_rise_ps"
  echo "wl_to_se_ps = $&wl_to_se_ps"
  echo "se_to_wl_off_ps = $&se_to_wl_off_ps"
  echo "wl_to_sel_ps = $&wl_to_sel_ps"
  echo "se_to_sel_off_ps = $&se_to_sel_off_ps"
  echo "half_selected_swing_mv = $&half_selected_swing_mv"
  echo "line_above_vdd_mv = $&line_above_vdd_mv"
  echo "line_low_mv = $&line_low_mv"
  echo "dv_dl_mv = $&dv_dl_mv"
  echo "dv_dl_max_mv = $&dv_dl_max_mv"
  echo "dv_bl_mv = $&dv_bl_mv"
  echo "wl_fall_to_pcb_ps = $&wl_fall_to_pcb_ps"
  echo "wordlines_high_max = $&wordlines_high_max"
  echo "selects_high_max = $&selects_high_max"
  echo "read_errors = $&read_errors"
  echo "write_errors = $write_errors"
  echo "se_write_peak_mv = $&se_write_peak_mv"
  echo "cal_se_shift_ps = $&cal_se_shift_ps"
  echo "cal_wl_peak_mv = $&cal_wl_peak_mv"
  echo "cal_sel_peak_mv = $&cal_sel_peak_mv"
  echo "cal_pcb_peak_mv = $&cal_pcb_peak_mv"
  echo "cal_dpcb_peak_mv = $&cal_dpcb_peak_mv"
else
  echo "decoder: a storage node sat between 10% and 90% of vdd at an access start"
end
.endc
.end
