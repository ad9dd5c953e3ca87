* Sense amplifier trim array

.subckt trim_array NODE B0 B1 B2 B3 B4 VDD VSS

* The first terminal of a MIM unit is its met4 top plate. Every unit on NODE has its top plate on the
* switched side and its met3 bottom plate on NODE, so the bottom plate's parasitic to the substrate is
* a fixed load on NODE rather than a charge that subtracts from the bit.

* Invert the least significant bit
xb0_inv_p b0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the pass gate
xb0_inv_n b0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bit 0, one unit in series with two
* The switch sits between the upper unit and the lower pair, so the middle node always touches a device.
* When the bit is off, the upper plate follows NODE, so the upper unit holds no charge, and the lower
* plates sit at VDD behind the open switch. When it is on, the middle starts at VDD, falls a third as far
* as NODE and is held toward VDD by PMOS leakage alone, so a PMOS switch passes it at every corner. A
* middle near VDD/2 would leave a transmission gate off at ss_cold.
* An off unit of bits 1 to 4 still loads NODE with about 1.2 fF, so a unit is worth about 1.4 fF. The
* lower pair brings this bit to about half of that, where one lower unit gave a quarter.
xunit0_top top0 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width, 2.6 fF
xunit0_bottom_0 VSS bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ same unit; with xunit0_bottom_1 it makes 2/3 of a unit in series with xunit0_top
xunit0_bottom_1 VSS bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ same unit
xpass0 top0 b0b bottom0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the middle stays above 1 V
xfollow0 top0 B0 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device as every unit's follower
xlift0 bottom0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; holds the lower plates at VDD while the bit is off

* Bits 1 to 4, one to eight identical units, each with its own switch and follower
* Every unit of a bit carries the same switch and follower, so the junctions and the follower's channel,
* which load NODE while a unit is off, scale with the bit's weight and the carries stay binary.
xunit1_0 plate1_0 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xswitch1_0 plate1_0 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 kohm on 2.6 fF is 26 ps
xfollow1_0 plate1_0 B1 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an off plate at NODE, so it carries no charge

xunit2_0 plate2_0 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch2_0 plate2_0 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow2_0 plate2_0 B2 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit2_1 plate2_1 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch2_1 plate2_1 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow2_1 plate2_1 B2 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1

xunit3_0 plate3_0 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch3_0 plate3_0 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow3_0 plate3_0 B3 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit3_1 plate3_1 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch3_1 plate3_1 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow3_1 plate3_1 B3 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit3_2 plate3_2 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch3_2 plate3_2 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow3_2 plate3_2 B3 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit3_3 plate3_3 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch3_3 plate3_3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow3_3 plate3_3 B3 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1

xunit4_0 plate4_0 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_0 plate4_0 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_0 plate4_0 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_1 plate4_1 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_1 plate4_1 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_1 plate4_1 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_2 plate4_2 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_2 plate4_2 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_2 plate4_2 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_3 plate4_3 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_3 plate4_3 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_3 plate4_3 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_4 plate4_4 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_4 plate4_4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_4 plate4_4 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_5 plate4_5 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_5 plate4_5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_5 plate4_5 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_6 plate4_6 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_6 plate4_6 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_6 plate4_6 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xunit4_7 plate4_7 NODE sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ as bit 1
xswitch4_7 plate4_7 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xfollow4_7 plate4_7 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
.ends trim_array
