* 6T bitcell

.subckt bitcell BL BLB WL VDD VSS
* Access devices
xaccess_bl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long enough that the replica timer catches a split near 100 mV, short enough that the wordline's edges couple under 100 mV into a bitline
xaccess_blb BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xaccess_bl

* Pull-downs
xpull_down_q q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell ratio 5 and twice the minimum length for less Vt mismatch; read SNM at least 311 mV over 50 samples at sf_hot
xpull_down_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpull_down_q

* Pull-ups
xpull_up_q q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up ratio 1.0 against the access device; write margin at least 480 mV over 50 samples at every corner and at fs, 1.62 V, -40 C
xpull_up_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpull_up_q
.ends bitcell
