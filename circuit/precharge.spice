* Bitline precharge and equalizer

.subckt precharge BL BLB PCB VDD
xpull_bl BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; restores a bitline from 0 V to within 5 mV of vdd in 1.3 ns of the 5 ns low phase at ss_cold
xpull_blb BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpull_bl
xequalize BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; shares the high bitline's charge early in the restore
.ends precharge
