* SRAM core
* Written by tools/make_core.py; edit the script, not this file.

.subckt sram_core CLK EN WE CAL RD RA0 RA1 RA2 RA3 CA0 CA1 WD0 WD1 WD2 WD3 TP0_0 TP0_1 TP0_2 TP0_3 TP0_4 TP1_0 TP1_1 TP1_2 TP1_3 TP1_4 TP2_0 TP2_1 TP2_2 TP2_3 TP2_4 TP3_0 TP3_1 TP3_2 TP3_3 TP3_4 TN0_0 TN0_1 TN0_2 TN0_3 TN0_4 TN1_0 TN1_1 TN1_2 TN1_3 TN1_4 TN2_0 TN2_1 TN2_2 TN2_3 TN2_4 TN3_0 TN3_1 TN3_2 TN3_3 TN3_4 Q0 Q1 Q2 Q3 DEC0 DEC1 DEC2 DEC3 VDD_DECODER VDD_TIMER VDD_ARRAY VDD_COLUMN VDD_SENSE VDD_BOUNDARY VDD_OUTPUT VSS

* kit buffers at every input the logic drives
xbuf_en EN VSS VSS VDD_BOUNDARY VDD_BOUNDARY en_core sky130_fd_sc_hd__buf_1
xbuf_we WE VSS VSS VDD_BOUNDARY VDD_BOUNDARY we_core sky130_fd_sc_hd__buf_1
xbuf_cal CAL VSS VSS VDD_BOUNDARY VDD_BOUNDARY cal_core sky130_fd_sc_hd__buf_1
xbuf_rd RD VSS VSS VDD_BOUNDARY VDD_BOUNDARY rd_core sky130_fd_sc_hd__buf_1
xbuf_ra0 RA0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ra0_core sky130_fd_sc_hd__buf_1
xbuf_ra1 RA1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ra1_core sky130_fd_sc_hd__buf_1
xbuf_ra2 RA2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ra2_core sky130_fd_sc_hd__buf_1
xbuf_ra3 RA3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ra3_core sky130_fd_sc_hd__buf_1
xbuf_ca0 CA0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ca0_core sky130_fd_sc_hd__buf_1
xbuf_ca1 CA1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY ca1_core sky130_fd_sc_hd__buf_1
xbuf_wd0 WD0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY wd0_core sky130_fd_sc_hd__buf_1
xbuf_wd1 WD1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY wd1_core sky130_fd_sc_hd__buf_1
xbuf_wd2 WD2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY wd2_core sky130_fd_sc_hd__buf_1
xbuf_wd3 WD3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY wd3_core sky130_fd_sc_hd__buf_1
xbuf_tp0_0 TP0_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp0_0_core sky130_fd_sc_hd__buf_1
xbuf_tp0_1 TP0_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp0_1_core sky130_fd_sc_hd__buf_1
xbuf_tp0_2 TP0_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp0_2_core sky130_fd_sc_hd__buf_1
xbuf_tp0_3 TP0_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp0_3_core sky130_fd_sc_hd__buf_1
xbuf_tp0_4 TP0_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp0_4_core sky130_fd_sc_hd__buf_1
xbuf_tp1_0 TP1_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp1_0_core sky130_fd_sc_hd__buf_1
xbuf_tp1_1 TP1_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp1_1_core sky130_fd_sc_hd__buf_1
xbuf_tp1_2 TP1_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp1_2_core sky130_fd_sc_hd__buf_1
xbuf_tp1_3 TP1_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp1_3_core sky130_fd_sc_hd__buf_1
xbuf_tp1_4 TP1_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp1_4_core sky130_fd_sc_hd__buf_1
xbuf_tp2_0 TP2_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp2_0_core sky130_fd_sc_hd__buf_1
xbuf_tp2_1 TP2_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp2_1_core sky130_fd_sc_hd__buf_1
xbuf_tp2_2 TP2_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp2_2_core sky130_fd_sc_hd__buf_1
xbuf_tp2_3 TP2_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp2_3_core sky130_fd_sc_hd__buf_1
xbuf_tp2_4 TP2_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp2_4_core sky130_fd_sc_hd__buf_1
xbuf_tp3_0 TP3_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp3_0_core sky130_fd_sc_hd__buf_1
xbuf_tp3_1 TP3_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp3_1_core sky130_fd_sc_hd__buf_1
xbuf_tp3_2 TP3_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp3_2_core sky130_fd_sc_hd__buf_1
xbuf_tp3_3 TP3_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp3_3_core sky130_fd_sc_hd__buf_1
xbuf_tp3_4 TP3_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tp3_4_core sky130_fd_sc_hd__buf_1
xbuf_tn0_0 TN0_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn0_0_core sky130_fd_sc_hd__buf_1
xbuf_tn0_1 TN0_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn0_1_core sky130_fd_sc_hd__buf_1
xbuf_tn0_2 TN0_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn0_2_core sky130_fd_sc_hd__buf_1
xbuf_tn0_3 TN0_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn0_3_core sky130_fd_sc_hd__buf_1
xbuf_tn0_4 TN0_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn0_4_core sky130_fd_sc_hd__buf_1
xbuf_tn1_0 TN1_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn1_0_core sky130_fd_sc_hd__buf_1
xbuf_tn1_1 TN1_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn1_1_core sky130_fd_sc_hd__buf_1
xbuf_tn1_2 TN1_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn1_2_core sky130_fd_sc_hd__buf_1
xbuf_tn1_3 TN1_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn1_3_core sky130_fd_sc_hd__buf_1
xbuf_tn1_4 TN1_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn1_4_core sky130_fd_sc_hd__buf_1
xbuf_tn2_0 TN2_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn2_0_core sky130_fd_sc_hd__buf_1
xbuf_tn2_1 TN2_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn2_1_core sky130_fd_sc_hd__buf_1
xbuf_tn2_2 TN2_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn2_2_core sky130_fd_sc_hd__buf_1
xbuf_tn2_3 TN2_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn2_3_core sky130_fd_sc_hd__buf_1
xbuf_tn2_4 TN2_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn2_4_core sky130_fd_sc_hd__buf_1
xbuf_tn3_0 TN3_0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn3_0_core sky130_fd_sc_hd__buf_1
xbuf_tn3_1 TN3_1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn3_1_core sky130_fd_sc_hd__buf_1
xbuf_tn3_2 TN3_2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn3_2_core sky130_fd_sc_hd__buf_1
xbuf_tn3_3 TN3_3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn3_3_core sky130_fd_sc_hd__buf_1
xbuf_tn3_4 TN3_4 VSS VSS VDD_BOUNDARY VDD_BOUNDARY tn3_4_core sky130_fd_sc_hd__buf_1

* row decoder, timer and write pulse
xdecoder ra0_core ra1_core ra2_core ra3_core ca0_core ca1_core en_core we_core cal_core CLK wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 se wp pcb0 pcb1 pcb2 pcb3 dpcb VDD_DECODER VDD_TIMER VSS row_decoder

* array with precharge
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pcb0 pcb1 pcb2 pcb3 VDD_ARRAY VSS array

* column muxes, sense amplifiers and output buffers, one a bit
xmux0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 wp wd0_core dl0 dlb0 dpcb VDD_COLUMN VSS column_mux
xsa0 dl0 dlb0 se rd_core tp0_0_core tp0_1_core tp0_2_core tp0_3_core tp0_4_core tn0_0_core tn0_1_core tn0_2_core tn0_3_core tn0_4_core out0 decision0 VDD_SENSE VSS sense_amp
xbuf_q0 out0 VSS VSS VDD_OUTPUT VDD_OUTPUT Q0 sky130_fd_sc_hd__buf_2
xbuf_dec0 decision0 VSS VSS VDD_BOUNDARY VDD_BOUNDARY DEC0 sky130_fd_sc_hd__buf_2
xmux1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 wp wd1_core dl1 dlb1 dpcb VDD_COLUMN VSS column_mux
xsa1 dl1 dlb1 se rd_core tp1_0_core tp1_1_core tp1_2_core tp1_3_core tp1_4_core tn1_0_core tn1_1_core tn1_2_core tn1_3_core tn1_4_core out1 decision1 VDD_SENSE VSS sense_amp
xbuf_q1 out1 VSS VSS VDD_OUTPUT VDD_OUTPUT Q1 sky130_fd_sc_hd__buf_2
xbuf_dec1 decision1 VSS VSS VDD_BOUNDARY VDD_BOUNDARY DEC1 sky130_fd_sc_hd__buf_2
xmux2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 wp wd2_core dl2 dlb2 dpcb VDD_COLUMN VSS column_mux
xsa2 dl2 dlb2 se rd_core tp2_0_core tp2_1_core tp2_2_core tp2_3_core tp2_4_core tn2_0_core tn2_1_core tn2_2_core tn2_3_core tn2_4_core out2 decision2 VDD_SENSE VSS sense_amp
xbuf_q2 out2 VSS VSS VDD_OUTPUT VDD_OUTPUT Q2 sky130_fd_sc_hd__buf_2
xbuf_dec2 decision2 VSS VSS VDD_BOUNDARY VDD_BOUNDARY DEC2 sky130_fd_sc_hd__buf_2
xmux3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 wp wd3_core dl3 dlb3 dpcb VDD_COLUMN VSS column_mux
xsa3 dl3 dlb3 se rd_core tp3_0_core tp3_1_core tp3_2_core tp3_3_core tp3_4_core tn3_0_core tn3_1_core tn3_2_core tn3_3_core tn3_4_core out3 decision3 VDD_SENSE VSS sense_amp
xbuf_q3 out3 VSS VSS VDD_OUTPUT VDD_OUTPUT Q3 sky130_fd_sc_hd__buf_2
xbuf_dec3 decision3 VSS VSS VDD_BOUNDARY VDD_BOUNDARY DEC3 sky130_fd_sc_hd__buf_2

* wire loads
cw_se se VSS 4.0f
cw_wp wp VSS 4.0f
cw_dpcb dpcb VSS 4.0f
cw_pcb0 pcb0 VSS 4.0f
cw_pcb1 pcb1 VSS 4.0f
cw_pcb2 pcb2 VSS 4.0f
cw_pcb3 pcb3 VSS 4.0f
cw_rd rd_core VSS 4.0f
cw_sel0 sel0 VSS 4.0f
cw_sel1 sel1 VSS 4.0f
cw_sel2 sel2 VSS 4.0f
cw_sel3 sel3 VSS 4.0f
cw_out0 out0 VSS 2.0f
cw_dec0 decision0 VSS 2.0f
cw_dl0 dl0 VSS 1.0f
cw_dlb0 dlb0 VSS 1.0f
cw_out1 out1 VSS 2.0f
cw_dec1 decision1 VSS 2.0f
cw_dl1 dl1 VSS 1.0f
cw_dlb1 dlb1 VSS 1.0f
cw_out2 out2 VSS 2.0f
cw_dec2 decision2 VSS 2.0f
cw_dl2 dl2 VSS 1.0f
cw_dlb2 dlb2 VSS 1.0f
cw_out3 out3 VSS 2.0f
cw_dec3 decision3 VSS 2.0f
cw_dl3 dl3 VSS 1.0f
cw_dlb3 dlb3 VSS 1.0f
.ends sram_core
