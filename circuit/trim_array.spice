* Sense amplifier trim array

.subckt trim_array NODE B0 B1 B2 B3 B4 VDD VSS

* Invert the least significant bit
xb0_inv_p b0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two small gates
xb0_inv_n b0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bit 0, two units in series
* The switch sits between the units, so the middle node always touches a device. When the bit is off,
* the upper plate follows NODE and the lower plate sits at VSS, so neither unit holds charge. The upper
* plate carries only two small junctions, because in the off state they load NODE directly.
xunit0_top NODE top0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width, 2.6 fF; in series it makes half a unit
xunit0_bottom bottom0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ matches xunit0_top
xpass0 top0 b0b bottom0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the middle rests above 1 V, which a PMOS passes; an NMOS would add load
xfollow0 top0 B0 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; loads NODE with one small junction
xground0 bottom0 b0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bit 1, one unit
* An off unit has its plate tied to NODE through the PMOS, so it carries no charge and is never pumped.
xunit1 NODE plate1 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xswitch1 plate1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 kohm on 2.6 fF is 26 ps, well inside the integration
xfollow1 plate1 B1 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; only the plate's junctions ride on it

* Bit 2, two units
xunit2_0 NODE plate2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit2_1 NODE plate2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xswitch2 plate2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 ps on two units
xfollow2 plate2 B2 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bit 3, four units
xunit3_0 NODE plate3 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit3_1 NODE plate3 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit3_2 NODE plate3 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit3_3 NODE plate3 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xswitch3 plate3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice bit 2 for the same time constant
xfollow3 plate3 B3 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bit 4, eight units
xunit4_0 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_1 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_2 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_3 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_4 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_5 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_6 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xunit4_7 NODE plate4 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ least width
xswitch4 plate4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice bit 3
xfollow4 plate4 B4 NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends trim_array
