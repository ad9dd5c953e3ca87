* Column mux and write driver

.subckt column_mux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 WP D DL DLB DPCB VDD VSS

* Write pulse and data inverters
xwp_inv_p wpb WP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four NOR inputs
xwp_inv_n wpb WP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdata_inv_p db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one driver gate
xdata_inv_n db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Write driver, enabled by WP alone
xdrive_dl DL db drive_dl_mid VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42 $ stack of two; with the pass gate it flips the cell 0.86 ns after WP at ss_cold and 1.4 ns at ss_hot
xdrive_dl_en drive_dl_mid WP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58 $ matches xdrive_dl
xdrive_dlb DLB D drive_dlb_mid VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42 $ matches xdrive_dl
xdrive_dlb_en drive_dlb_mid WP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58 $ matches xdrive_dl

* Data-line precharge and equalizer
xpre_dl DL DPCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores a written data line within the low phase and holds the data line when the amplifiers reset, 80 to 90 mV above vdd at most
xpre_dlb DLB DPCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpre_dl
xpre_eq DL DPCB DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizes the pair for calibration

* Column 0
xselect_inv_p0 selb0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two pass gates and a NOR input
xselect_inv_n0 selb0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xread_bl0 BL0 selb0 DL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data line lags the bitline by 110 ps at ss_cold; twice the width halves the lag but gains only 10 ps to a 30 mV split
xread_blb0 BLB0 selb0 DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xread_bl0
xwsel_pa0 wsel_mid0 wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ series pair of the NOR
xwsel_pb0 wsel0 selb0 wsel_mid0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ series pair of the NOR
xwsel_na0 wsel0 selb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwsel_nb0 wsel0 wpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwrite_bl0 BL0 wsel0 DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the driver's low to the bitline
xwrite_blb0 BLB0 wsel0 DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xwrite_bl0

* Column 1
xselect_inv_p1 selb1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
xselect_inv_n1 selb1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xread_bl1 BL1 selb1 DL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xread_blb1 BLB1 selb1 DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwsel_pa1 wsel_mid1 wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ as column 0
xwsel_pb1 wsel1 selb1 wsel_mid1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ as column 0
xwsel_na1 wsel1 selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwsel_nb1 wsel1 wpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwrite_bl1 BL1 wsel1 DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwrite_blb1 BLB1 wsel1 DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0

* Column 2
xselect_inv_p2 selb2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
xselect_inv_n2 selb2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xread_bl2 BL2 selb2 DL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xread_blb2 BLB2 selb2 DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwsel_pa2 wsel_mid2 wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ as column 0
xwsel_pb2 wsel2 selb2 wsel_mid2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ as column 0
xwsel_na2 wsel2 selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwsel_nb2 wsel2 wpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwrite_bl2 BL2 wsel2 DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwrite_blb2 BLB2 wsel2 DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0

* Column 3
xselect_inv_p3 selb3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
xselect_inv_n3 selb3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xread_bl3 BL3 selb3 DL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xread_blb3 BLB3 selb3 DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwsel_pa3 wsel_mid3 wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ as column 0
xwsel_pb3 wsel3 selb3 wsel_mid3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ as column 0
xwsel_na3 wsel3 selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwsel_nb3 wsel3 wpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as column 0
xwrite_bl3 BL3 wsel3 DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
xwrite_blb3 BLB3 wsel3 DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
.ends column_mux
